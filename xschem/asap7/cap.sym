v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist @value $ @reason"
template="name=C1 value=\\"\{cwire\}\\" reason=\\"\\""
}
V {}
S {}
E {}
L 4 0 5 0 30 {}
L 4 0 -30 0 -5 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@value} 15 -10 0 0 0.2 0.2 {}
T {@name} 15 2 0 0 0.2 0.2 {}
