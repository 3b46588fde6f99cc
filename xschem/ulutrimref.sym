v {xschem version=3.4.7 file_version=1.2
* UluTrimRef macro symbol
}
G {}
K {type=subcircuit
format="@name @@VDD @@VSS @@TRIM0 @@TRIM1 @@TRIM2 @@TRIM3 @@TRIM4 @@TRIM5 @@TRIM6 @@VREF @@PD ulutrimref"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TRIM0 dir=in}
L 4 -100 -80 -80 -80 {}
T {TRIM0} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TRIM1 dir=in}
L 4 -100 -60 -80 -60 {}
T {TRIM1} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM2 dir=in}
L 4 -100 -40 -80 -40 {}
T {TRIM2} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM3 dir=in}
L 4 -100 -20 -80 -20 {}
T {TRIM3} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM4 dir=in}
L 4 -100 0 -80 0 {}
T {TRIM4} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM5 dir=in}
L 4 -100 20 -80 20 {}
T {TRIM5} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM6 dir=in}
L 4 -100 40 -80 40 {}
T {TRIM6} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=out}
L 4 80 0 100 0 {}
T {VREF} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PD dir=in}
L 4 -100 80 -80 80 {}
T {PD} -75 74 0 0 0.2 0.2 {}
T {ulutrimref} -30 -60 0 0 0.25 0.25 {}
T {@name} -30 -40 0 0 0.25 0.25 {}
