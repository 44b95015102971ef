v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include \\\"[file normalize [file join [file dirname [abs_sym_path rppd_array.sym]] .. build spice rppd_array.spice]]\\\")"
generated="written by checkercell.symbol from the port list of the cell"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a1 dir=inout pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=a2 dir=inout pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=inout pinnumber=3}
B 5 -82.5 37.5 -77.5 42.5 {name=b2 dir=inout pinnumber=4}
T {a1} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {a2} -55 0 0 0 0.2 0.2 {vcenter=true}
T {b1} -55 20 0 0 0.2 0.2 {vcenter=true}
T {b2} -55 40 0 0 0.2 0.2 {vcenter=true}
T {rppd_array} -60 -65 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
