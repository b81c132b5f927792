v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in sim_pinnumber=1}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=FAST_CHARGE dir=in sim_pinnumber=2}
L 4 -100 0 -80 0 {}
T {FAST_CHARGE} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IOUT_LNA dir=inout sim_pinnumber=3}
L 4 80 -40 100 -40 {}
T {IOUT_LNA} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT_MIX dir=inout sim_pinnumber=4}
L 4 80 0 100 0 {}
T {IOUT_MIX} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IOUT_LO dir=inout sim_pinnumber=5}
L 4 80 40 100 40 {}
T {IOUT_LO} 75 34 0 1 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=6}
L 4 0 -120 0 -100 {}
T {VDD} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=7}
L 4 0 120 0 100 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
