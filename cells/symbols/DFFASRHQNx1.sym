v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=X1"
}
V {}
S {}
E {}
B 4 -40 -20 40 120 {}
T {DFFASRHQNx1} -35 -15 0 0 0.2 0.2 {}
T {@name} -35 125 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 3 128 0 0 0.12 0.12 {}
L 4 0 -20 0 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
T {VDD} 3 -52 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CLK dir=in}
T {CLK} -57 8 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=D dir=in}
T {D} -57 28 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=RESETN dir=in}
T {RESETN} -57 48 0 0 0.12 0.12 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=SETN dir=in}
T {SETN} -57 68 0 0 0.12 0.12 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=QN dir=out}
T {QN} 63 8 0 0 0.12 0.12 {}
