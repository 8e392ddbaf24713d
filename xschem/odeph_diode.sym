v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 70 80 70 {}
L 4 -80 -10 -80 70 {}
L 4 80 -10 80 70 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 80 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=LX dir=inout}
L 4 80 10 100 10 {}
T {LX} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLR dir=in}
L 4 -100 10 -80 10 {}
T {CLR} -75 4 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VST dir=inout}
L 4 80 30 100 30 {}
T {VST} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=GND dir=inout}
L 4 80 50 100 50 {}
T {GND} 75 44 0 1 0.2 0.2 {}
