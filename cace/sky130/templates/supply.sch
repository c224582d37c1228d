v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=testbench only_toplevel=false
value="* supply: the supply bench under CACE
* written by cace/sky130/generate.py
.include CACE\{root\}/build/cace/sky130/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.include CACE\{root\}/CACE\{benches\}/supply.spice
.control
shell python3 -m kisaro.characterise figures --config signoff/csa_shaper_sky130.toml --bench supply --dir CACE\{simpath\} --out CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data --corner CACE\{corner\} --names toward_mv away_mv shift_mv supply_e_per_mv
.endc
"}
