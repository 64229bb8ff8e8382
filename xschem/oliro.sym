v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/spice/oliro.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_bias.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_ldo.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_kick.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_tune.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_cell.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_ring.spice
.include [file normalize [file dirname [abs_sym_path oliro.sym]]/..]/build/netlist/oliro_d2s.spice)"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -40 10 0 0 0.25 0.25 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
L 4 0 -100 0 -80 {}
T {VDDA} 4 -76 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 4 62 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in}
L 4 -120 -60 -100 -60 {}
T {EN} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=RANGE dir=in}
L 4 -120 -30 -100 -30 {}
T {RANGE} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VTUNE dir=in}
L 4 -120 0 -100 0 {}
T {VTUNE} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VREF dir=in}
L 4 -120 30 -100 30 {}
T {VREF} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=IBIAS dir=in}
L 4 -120 60 -100 60 {}
T {IBIAS} -95 54 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=CLK_OUT dir=out}
L 4 100 0 120 0 {}
T {CLK_OUT} 95 -6 0 1 0.15 0.15 {}
