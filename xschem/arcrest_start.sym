v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/make_symbols.py"
}
V {}
S {}
E {}
B 4 -80 0 80 240 {}
T {@symname} -70 245 0 0 0.25 0.25 {}
T {@name} -70 -20 0 0 0.25 0.25 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=inout}
T {EN} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=INJ_OFF dir=inout}
T {INJ_OFF} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VDET dir=inout}
T {VDET} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VTAP_HI dir=inout}
T {VTAP_HI} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VTAP_LO dir=inout}
T {VTAP_LO} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VB dir=inout}
T {VB} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PG dir=inout}
T {PG} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=HOLD dir=inout}
T {HOLD} -75 194 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=READY dir=inout}
T {READY} -75 214 0 0 0.2 0.2 {}
