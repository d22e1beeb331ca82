v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname r=@r"
template="name=x1 r=84k"
}
V {}
S {}
E {}
B 4 -60 -40 60 80 {}
T {@symname} -55 -35 0 0 0.2 0.2 {}
T {@name r=@r} -55 85 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout}
T {top} 3 -55 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
T {out} 62 -12 0 0 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=dump dir=inout}
T {dump} 62 28 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code dir=in}
T {code} -55 -12 0 0 0.12 0.12 {}
L 4 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
T {vdd} -37 -55 0 0 0.12 0.12 {}
L 4 -40 80 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
T {vss} -37 68 0 0 0.12 0.12 {}
