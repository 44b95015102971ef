v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include \\\"[file normalize [file join [file dirname [abs_sym_path hvpass_array.sym]] .. build spice hvpass_array.spice]]\\\")"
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
L 4 60 -20 80 -20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=s dir=inout pinnumber=1}
B 5 77.5 -22.5 82.5 -17.5 {name=d dir=out pinnumber=2}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g dir=in pinnumber=3}
B 5 -82.5 17.5 -77.5 22.5 {name=well dir=inout pinnumber=4}
T {s} -55 0 0 0 0.2 0.2 {vcenter=true}
T {d} 55 -20 0 1 0.2 0.2 {vcenter=true}
T {g} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {well} -55 20 0 0 0.2 0.2 {vcenter=true}
T {hvpass_array} -60 -65 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
