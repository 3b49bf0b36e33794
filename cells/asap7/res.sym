v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist @value"
template="name=R1 value=\{100*res_scale\}"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 0 -20 5 -15 {}
L 4 5 -15 -5 -5 {}
L 4 -5 -5 5 5 {}
L 4 5 5 -5 15 {}
L 4 -5 15 0 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 10 -15 0 0 0.2 0.2 {}
T {@value} 10 0 0 0 0.15 0.15 {}
