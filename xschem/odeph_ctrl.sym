v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 190 80 190 {}
L 4 -80 -10 -80 190 {}
L 4 80 -10 80 190 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} -60 200 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=PK dir=in}
L 4 -100 10 -80 10 {}
T {PK} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ZC dir=in}
L 4 -100 30 -80 30 {}
T {ZC} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=LX dir=in}
L 4 -100 50 -80 50 {}
T {LX} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=BGA dir=in}
L 4 -100 70 -80 70 {}
T {BGA} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=BGB dir=in}
L 4 -100 90 -80 90 {}
T {BGB} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=POR dir=in}
L 4 -100 110 -80 110 {}
T {POR} -75 104 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=SA dir=out}
L 4 80 10 100 10 {}
T {SA} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=SB dir=out}
L 4 80 30 100 30 {}
T {SB} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=GA dir=out}
L 4 80 50 100 50 {}
T {GA} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=GB dir=out}
L 4 80 70 100 70 {}
T {GB} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=SN dir=out}
L 4 80 90 100 90 {}
T {SN} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=ZEN dir=out}
L 4 80 110 100 110 {}
T {ZEN} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=RST dir=out}
L 4 80 130 100 130 {}
T {RST} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=VST dir=inout}
L 4 80 150 100 150 {}
T {VST} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=GND dir=inout}
L 4 80 170 100 170 {}
T {GND} 75 164 0 1 0.2 0.2 {}
