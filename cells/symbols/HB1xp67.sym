v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist HB1xp67_ASAP7_75t_L"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -20 40 60 {}
T {HB1xp67} -35 -15 0 0 0.2 0.2 {}
T {@name} -35 65 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 3 68 0 0 0.12 0.12 {}
L 4 0 -20 0 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 3 -52 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=A dir=in}
T {A} -57 8 0 0 0.12 0.12 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=Y dir=out}
T {Y} 63 8 0 0 0.12 0.12 {}
