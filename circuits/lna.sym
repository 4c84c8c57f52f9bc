v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 0 -100 0 -80 {}
L 4 50 80 50 100 {}
L 4 -50 80 -50 100 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 60 -100 60 {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rf_in dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=rf_out dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 47.5 97.5 52.5 102.5 {name=vss dir=inout}
B 5 -52.5 97.5 -47.5 102.5 {name=vss_rf dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=hi dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
T {RF_IN} -95 -67.5 0 0 0.2 0.2 {}
T {RF_OUT} 95 -67.5 0 1 0.2 0.2 {}
T {VDD} -12.5 -77.5 0 0 0.2 0.2 {}
T {VSS} 37.5 62.5 0 0 0.2 0.2 {}
T {VSS_RF} -72.5 62.5 0 0 0.2 0.2 {}
T {IREF} -95 -7.5 0 0 0.2 0.2 {}
T {HI} -95 22.5 0 0 0.2 0.2 {}
T {EN} -95 52.5 0 0 0.2 0.2 {}
T {@symname} -25 -25 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
