v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include \\\"[file normalize [file join [file dirname [abs_sym_path mosrow_well.sym]] .. build spice mosrow_well.spice]]\\\")"
generated="written by checkercell.symbol from the port list of the cell"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=inout pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=in pinnumber=2}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=inout pinnumber=3}
T {d} -55 0 0 0 0.2 0.2 {vcenter=true}
T {g} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {s} -55 20 0 0 0.2 0.2 {vcenter=true}
T {mosrow_well} -60 -65 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
