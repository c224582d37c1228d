v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=testbench only_toplevel=false
value="* stb_cload: the stb bench under CACE
* written by cace/sky130/generate.py
Vidle idle 0 0
.control
op
shell python3 -m kisaro.characterise figures --config signoff/csa_shaper_sky130.toml --bench stb --dir CACE\{simpath\} --out CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data --corner CACE\{corner\} --names pm_deg --header CACE\{root\}/build/cace/sky130/corners/CACE\{corner\}.spice --netlist CACE\{DUT_path\} --param cload=CACE\{cload\}
.endc
"}
