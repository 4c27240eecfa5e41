v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pd dir=in sim_pinnumber=3}
B 5 -102.5 27.5 -97.5 32.5 {name=ib dir=inout sim_pinnumber=4}
B 5 97.5 -22.5 102.5 -17.5 {name=vref dir=out sim_pinnumber=5}
B 5 -102.5 7.5 -97.5 12.5 {name=sense dir=in sim_pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=ready dir=out sim_pinnumber=7}
T {vdd} -75 -56 0 0 0.2 0.2 {}
T {vss} -75 44 0 0 0.2 0.2 {}
T {pd} -75 -16 0 0 0.2 0.2 {}
T {ib} -75 24 0 0 0.2 0.2 {}
T {sense} -75 4 0 0 0.2 0.2 {}
T {vref} 40 -26 0 0 0.2 0.2 {}
T {ready} 35 14 0 0 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.25 0.25 {}
