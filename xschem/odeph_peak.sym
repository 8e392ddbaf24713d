v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 160 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PA dir=in}
L 4 -100 10 -80 10 {}
T {PA} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=PB dir=in}
L 4 -100 30 -80 30 {}
T {PB} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RANGE dir=in}
L 4 -100 50 -80 50 {}
T {RANGE} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=RST dir=in}
L 4 -100 70 -80 70 {}
T {RST} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VBP dir=in}
L 4 -100 90 -80 90 {}
T {VBP} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VBN dir=in}
L 4 -100 110 -80 110 {}
T {VBN} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=VDN dir=in}
L 4 -100 130 -80 130 {}
T {VDN} -75 124 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VD dir=out}
L 4 80 10 100 10 {}
T {VD} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=PK dir=out}
L 4 80 30 100 30 {}
T {PK} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VST dir=inout}
L 4 80 50 100 50 {}
T {VST} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=GND dir=inout}
L 4 80 70 100 70 {}
T {GND} 75 64 0 1 0.2 0.2 {}
