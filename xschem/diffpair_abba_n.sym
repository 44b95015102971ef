v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include \\\"[file normalize [file join [file dirname [abs_sym_path diffpair_abba_n.sym]] .. build spice diffpair_abba_n.spice]]\\\")"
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
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out pinnumber=3}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out pinnumber=4}
B 5 -82.5 17.5 -77.5 22.5 {name=tail dir=inout pinnumber=5}
B 5 -82.5 37.5 -77.5 42.5 {name=body dir=inout pinnumber=6}
T {inp} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {inn} -55 0 0 0 0.2 0.2 {vcenter=true}
T {outp} 55 -20 0 1 0.2 0.2 {vcenter=true}
T {outn} 55 0 0 1 0.2 0.2 {vcenter=true}
T {tail} -55 20 0 0 0.2 0.2 {vcenter=true}
T {body} -55 40 0 0 0.2 0.2 {vcenter=true}
T {diffpair_abba_n} -60 -65 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
