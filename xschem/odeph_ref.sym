v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 110 80 110 {}
L 4 -80 -10 -80 110 {}
L 4 80 -10 80 110 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 120 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VST dir=inout}
L 4 80 10 100 10 {}
T {VST} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=GND dir=inout}
L 4 80 30 100 30 {}
T {GND} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VBP dir=out}
L 4 80 50 100 50 {}
T {VBP} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VBN dir=out}
L 4 80 70 100 70 {}
T {VBN} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=POR dir=out}
L 4 80 90 100 90 {}
T {POR} 75 84 0 1 0.2 0.2 {}
