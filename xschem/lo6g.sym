v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @@vdd @@vss @@iref @@en @@c0 @@c1 @@c2 @@c3 @@c4 @@c5 @@lop @@lon @@div_out lo6g"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 100 100 100 {}
L 4 -100 -120 -100 100 {}
L 4 100 -120 100 100 {}
L 4 0 -140 0 -120 {}
L 4 0 100 0 120 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 30 120 30 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -92.5 -117.5 -87.5 {name=iref dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=en dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=c0 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=c1 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=c2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=c3 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=c4 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=c5 dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=lop dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=lon dir=out}
B 5 117.5 27.5 122.5 32.5 {name=div_out dir=out}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -137 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 79 0 0 0.2 0.2 {}
T {iref} -95 -94 0 0 0.2 0.2 {}
T {en} -95 -74 0 0 0.2 0.2 {}
T {c0} -95 -34 0 0 0.2 0.2 {}
T {c1} -95 -14 0 0 0.2 0.2 {}
T {c2} -95 6 0 0 0.2 0.2 {}
T {c3} -95 26 0 0 0.2 0.2 {}
T {c4} -95 46 0 0 0.2 0.2 {}
T {c5} -95 66 0 0 0.2 0.2 {}
T {lop} 95 -54 0 1 0.2 0.2 {}
T {lon} 95 -34 0 1 0.2 0.2 {}
T {div_out} 95 26 0 1 0.2 0.2 {}
