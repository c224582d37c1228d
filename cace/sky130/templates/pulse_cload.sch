v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=testbench only_toplevel=false
value="* pulse_cload: the pulse bench under CACE
* written by cace/sky130/generate.py
.include CACE\{root\}/build/cace/sky130/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.include CACE\{root\}/CACE\{benches\}/pulse.spice
.param cload=CACE\{cload\}
.control
shell python3 -m kisaro.characterise figures --config signoff/csa_shaper_sky130.toml --bench pulse --dir CACE\{simpath\} --out CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data --corner CACE\{corner\} --names gain_mv_fc tpeak_ns tpeak_charge_ns inl_pct amp20_mv --param cload=CACE\{cload\}
.endc
"}
