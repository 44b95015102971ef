v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include \\\"[file normalize [file join [file dirname [abs_sym_path mosrow_pair.sym]] .. build spice mosrow_pair.spice]]\\\")"
generated="written by checkercell.symbol from the port list of the cell"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=da dir=inout pinnumber=1}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ga dir=in pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=inout pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout pinnumber=4}
B 5 -82.5 57.5 -77.5 62.5 {name=db dir=inout pinnumber=5}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gb dir=in pinnumber=6}
T {da} -55 0 0 0 0.2 0.2 {vcenter=true}
T {ga} -55 -40 0 0 0.2 0.2 {vcenter=true}
T {s} -55 20 0 0 0.2 0.2 {vcenter=true}
T {vss} -55 40 0 0 0.2 0.2 {vcenter=true}
T {db} -55 60 0 0 0.2 0.2 {vcenter=true}
T {gb} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {mosrow_pair} -60 -85 0 0 0.3 0.3 {}
T {@name} -60 85 0 0 0.2 0.2 {}
