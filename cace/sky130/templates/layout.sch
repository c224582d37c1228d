v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=testbench only_toplevel=false
value="* layout: the csa_shaper bench under CACE
* written by cace/sky130/generate.py
Vidle idle 0 0
.control
op
shell python3 -m kisaro.characterise figures --config signoff/csa_shaper_sky130.toml --bench csa_shaper --dir CACE\{simpath\} --out CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data --corner CACE\{corner\} --names area_um2
.endc
"}
