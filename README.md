# Kisaro

Kisaro sizes the input transistor of a charge-sensitive amplifier (CSA) followed by a CR-RC shaper. It applies the quasi-static noise method of "Low Noise Amplifier Design for Ultra-WideBand Radio" and judges the noise by a matched-filter bound against the detector's charge pulse. `kisaro fit` fits the model's constants to ngspice runs of the kit's input device (SKY130 nfet_01v8_lvt, SG13G2 sg13_lv_nmos) into `kits/<kit>/fit.json`, `kisaro size` sweeps the normalised overdrive and the width at fixed drain power and reports the optimum, the bound that holds it and the model's error against ngspice at the drawn size, and `kisaro predict` gives a whole channel's ENC with the input device from the model and compares it with ngspice `.noise` of the same netlist. The method, the fitted constants of both kits and the optimum for the channel are in `doc/method.rst`.

This repository also holds the first product the method is meant for.

That product is `csa_shaper`, one channel for a 2 pF detector at 1.2 V on SKY130. It contains the CSA, whose input device is the one that Kisaro sizes for it (`design/sky130/sizing.json`), with a current-limited transconductor as its DC feedback, which carries detector leakage of either sign, a shaper with one CR differentiator, an integrating pole in the feedback of a two-stage amplifier and an RC integrating pole behind it, an output buffer with local feedback that drives loads of 0.2 pF to 2 pF, and its own weak-inversion PTAT bias with a start-up circuit. Every resistor is the kit's high_po, whose ngspice model carries thermal noise and a temperature coefficient. The schematics, drawn in xschem under `design/sky130/`, are the circuit source; the layout is a Magic Tcl script under `layout/sky130/`, and the ngspice testbenches are under `benches/sky130/`. The design, its hand calculations and the figures of the last sign-off run are in `doc/channel_sky130.rst`, the layout generator is described in `doc/layout_sky130.rst`, and `doc/design_review.rst` holds the review table with the test or run that covers each case.

The same channel on SG13G2 is drawn in xschem under `design/sg13g2/`, with sg13_lv_nmos and sg13_lv_pmos devices, rppd resistors and cmim capacitors, and its input device is sized by Kisaro (`design/sg13g2/sizing.json`). It has no layout yet, so it is simulated on its schematic netlist only, and `signoff/pending` holds every one of its rows. Its design and the figures of its schematic runs at every corner are in `doc/channel_sg13g2.rst`.

## Tools you need

| Tool | Used for |
|---|---|
| `signoff` | DRC, LVS, extraction and every bench at every corner on the extracted netlist |
| Magic 8.3, Netgen, KLayout | layout, extraction, DRC and LVS (called by `signoff` and `make layout`) |
| xschem | schematic netlist and views |
| ngspice 45 | simulation |
| Python 3.11 with `venv` | the `kisaro` package (NumPy, SciPy, Matplotlib, PyYAML) and its tests |
| CACE 2.13.0 (PyPI package `cace`) | the datasheet, `make characterise` |

The SKY130 and SG13G2 process kits must be installed under `$PDK_ROOT` (default `/opt/pdk`) as `sky130A` and `ihp-sg13g2`; the tests refit one length of each kit's device. `make test` installs CACE into `build/venv` with the other Python packages. The plan names no CACE version; the project pins 2.13.0, the newest that PyPI served on 25 December 2026.

## Set-up and use

Two commands do all the set-up on a new machine. The first builds the netlist and the layout and runs the whole sign-off:

    make signoff

The second installs the Python environment in `build/venv` and passes the tests:

    make test

`make characterise KIT=sky130` writes the datasheet (see "Datasheet" below). `make fit` refits both kits (76 s on 8 cores in the run of 24 December 2026 that wrote the committed fits) and `make size` sizes the input device of both kits for the figures of the plan (42 uW, 2 pF, 200 ns), writing `build/<kit>/sizing.json` and the ENC maps that `doc/method.rst` shows into `doc/figures/`. `make sizing` sizes each channel's input device with the channel's own figures and writes `design/sky130/sizing.json` and `design/sg13g2/sizing.json`; when one changes, draw the input devices of that kit's `csa.sch` (XM1A and XM1B on SKY130, XM1A to XM1C on SG13G2) as the file says, since a test compares the two. `build/venv/bin/kisaro size --help` lists the options. `make netlist` writes the schematic netlists to `build/sky130/csa_shaper.spice` and `build/sg13g2/csa_shaper.spice`, `make layout` writes the SKY130 GDS to `build/sky130/layout/csa_shaper.gds`, and `make views` writes an SVG of each schematic to `doc/views/sky130/` and `doc/views/sg13g2/`. While you change the circuit, `signoff sim signoff/csa_shaper_sky130.toml BENCH --corner tt --schematic` runs one bench on the schematic, and `signoff sim signoff/csa_shaper_sg13g2.toml BENCH --schematic` runs one on the SG13G2 schematic at every corner.

## Datasheet

`make characterise KIT=sky130` runs CACE on the schematic netlist and on the netlist that `signoff` extracts from the layout, and writes a Markdown datasheet with a plot for each row and a histogram of the Monte Carlo to `build/cace/sky130/datasheet.md`. `CHARACTERISE_CORNERS=tt` keeps the run to the typical corner, as CI does. `doc/datasheet_sky130.md`, with its plots in `doc/figures/datasheet_sky130/`, is the copy of the whole run of 25 December 2026 at commit d78e7db, which took 16 minutes 39 seconds on 8 cores that other runs shared; it was written from that run's results by `python3 -m kisaro.datasheet` with `--out doc/datasheet_sky130.md --plots doc/figures/datasheet_sky130` and the other options of the Makefile's recipe. Only SKY130 has a datasheet yet, so `KIT=sg13g2` stops with a message.

CACE reads `cace/sky130/csa_shaper.yaml`, which `python3 cace/sky130/generate.py` writes from `signoff/csa_shaper_sky130.toml` and the locked limits that it includes, together with one testbench under `cace/sky130/templates/` for each group of rows that share a bench and its conditions; a test fails while the committed files differ from what the script writes. Each testbench is a code block that includes the kit's models for one corner, the netlist under test and a deck of `benches/sky130/` unchanged, and then calls `python3 -m kisaro.characterise figures`, which runs the bench's post line or command from the sign-off configuration and hands CACE its figures. The decks are therefore the same as in the sign-off run. Where a bench prints a figure more than once, as the `pulse` bench prints `tpeak_charge_ns`, CACE and the datasheet get the value nearest to, or furthest past, the limits of the row that holds it. With the extracted netlist the decks are read with their inner probes renamed as the flat extraction names the nets (`xdut.xbias.st` becomes `xdut.xbias_st`), into `build/cace/sky130/pex/benches/`. The datasheet also gives the ENC against detector capacitance from 0.5 pF to 10 pF, the gain with 1 nA of leakage of either sign, the tenth of ten 20 fC pulses at 50 kHz and 10 kHz, and the output after a 1 mV step of the supply (the `supply` bench, which no row holds).

When CACE exits with an error, crashes or leaves a point of a parameter without a result, `kisaro.characterise` runs that point's testbench in plain ngspice, with CACE's placeholders filled in by the same names, and the datasheet marks each such figure with (n). CACE's own exit code is given in the datasheet. It is 2 when a limit was missed, and then its figures are kept; it is also 2 when CACE refuses its command line, and then it has left no figures, so every point runs in plain ngspice. `tests/test_characterise.py` forces that case with a patch to a copy of the project.

## Sign-off

`signoff run signoff/csa_shaper_sky130.toml` checks DRC, LVS and extraction, then runs the `op`, `pulse`, `noise`, `mc`, `startup`, `stb`, `stb_buffer`, `load`, `leakage`, `feedback` and `rate` benches at every corner on the extracted netlist, and the `predict` bench at tt, which runs `kisaro predict` on the same netlist and prints `enc_error_pct`, the prediction's error against ngspice. Every deck takes the output load from its parameter `cload`, 1 pF unless a row sets it, and rows of the project's own repeat the specification's ENC, gain, peaking and INL limits with 0.2 pF and 2 pF. The `pulse` bench gives the peaking time of 10 fC as `tpeak_ns`, and prints the least and the greatest peaking time over its charges from 1 fC to 20 fC under the one name `tpeak_charge_ns`, which the row `peaking_charge` holds with 0.2 pF and 2 pF. The `load` bench gives the change of the peaking time with 0.2 pF and 2 pF against 1 pF at tt. The last three put a DC current of -2 nA to +2 nA on the input, measure the CSA's decay time and the ENC with 1 nA of leakage, and send ten 20 fC charges at 50 kHz; the specification names neither leakage nor rate, so their rows are the project's own. The `stb` bench is a command, `python3 -m kisaro.bench.stb`, that breaks the shaper amplifier's loop at the gates of its input pair and gives the phase margin by voltage and current injection; `stb_buffer` breaks the output buffer's local loop at the gate of its sink in the same way. Both sweep from 1 Hz to 1 GHz and take the least margin over every crossing of unit loop gain, because the buffer's loop crosses twice. Only a last line of `SIGNOFF PASS` means that the channel is signed off; the SKY130 channel's run has ended so since the `predict` bench was built (see `doc/channel_sky130.rst`, "Results"). `SIGNOFF OPEN` means that everything which failed is listed in `signoff/pending`, with its reason. The specification's limits are in `signoff/csa_shaper_sky130.limits.toml`, a locked copy that is never edited.

`signoff/csa_shaper_sg13g2.toml` has the same benches and rows for SG13G2, with the decks of `benches/sg13g2/`, most of which are links to the SKY130 decks because only the netlist differs. It has no layout and no fault entries yet, and CI does not run it. `signoff/csa_shaper_sg13g2_records.toml` adds the SG13G2 headroom, the CSA alone and the noise shares.

`signoff/csa_shaper_sky130_records.toml` holds the benches behind figures of the channel document that no row holds: the CSA headroom with leakage, the start-up device's current and charge, the recovery from 200 fC, the noise share of each device and the pole capacitor's change during a pulse. They name devices of the schematic, so run them with `signoff sim signoff/csa_shaper_sky130_records.toml BENCH --schematic`; they are not part of the sign-off run. `signoff/csa_shaper_sky130_rc.toml` is the same configuration with wire resistance in the extraction; a pulse run there takes over an hour per corner, so it is run with `signoff sim` outside the sign-off run, and its figures stand in the channel document.

## Changing the circuit

The circuit source is the set of xschem schematics in `design/sky130/` (`csa_shaper.sch` and the cells `bias`, `csa` and `shaper`). `make layout` reads every device's model, size and nets from the schematic netlist, so a changed size or connection reaches the layout without further edits. Only the placement is kept in `layout/sky130/csa_shaper.tcl`: when you add, remove or rename a device, put its name (the cell's instance and the device's, such as `csa_t5` for XT5 in XCSA) into a row of that script. `make layout` stops and names every device of the netlist that has no place and every placed device that the netlist lacks.

After you change a sheet, run `make views` to redraw its SVG under `doc/views/sky130/`, which the channel document shows, and commit it. `make signoff` draws the views again under `build/sky130/views/`, and the sign-off's rebuilt check fails while a committed view differs from the one just drawn. After a change of the sheets or of the rows in the layout script, `python3 tests/faults/regenerate.py` writes the fault patches again. `make test` also runs `python3 -m kisaro.bench.resistors` on both schematic netlists, which rejects any resistor model whose ngspice noise or temperature drift is missing. On SG13G2 each rppd instance of the sheets carries its nominal value in its `value` attribute, for the views, and a test checks it against the resistor's width and length; set it again when you change a resistor.
