v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist storc_tg"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=EN dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=ENB dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSS dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {TG} -10 -6 0 0 0.2 0.2 {}
