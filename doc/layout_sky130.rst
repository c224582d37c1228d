SKY130 layout
=============

The layout of ``csa_shaper`` is written by ``layout/sky130/csa_shaper.tcl``, which Magic runs in batch from ``make layout``. The script reads every device with its model, size and nets from the schematic netlist ``build/sky130/csa_shaper.spice`` that ``make netlist`` writes, and it holds only the placement: the rows, the order of the devices in each row, the order of the nets in the channels and the inner nets to label. The library ``layout/sky130/lib.tcl`` does the drawing. The GDS goes to ``build/sky130/layout/csa_shaper.gds``.

Devices from the netlist
------------------------

``layout/sky130/netlist.tcl`` reads the netlist and flattens it below ``csa_shaper``. A device takes the name of its path with the leading X of each instance removed, in lower case, so XT5 in XCSA becomes ``csa_t5``. An inner net of a cell takes the instance's name in front, so ``nd`` in XCSA becomes ``xcsa_nd``, while a net on a cell's port takes the name of the net it is joined to. The terminals are read in the order of the kit's xschem symbols (``d g s b`` for MOS devices, ``m p b`` for high_po resistors, ``c0 c1`` for the MIM capacitor).

``make layout`` stops before anything is drawn, with the file and line or the device's name, when

- a line is not a subcircuit, an instance or a comment, a quote is left open, or a word after the first parameter is not a parameter,
- a model is not one that the library draws, or an instance has the wrong number of nodes,
- a size is missing or not a positive number, or ``m``, ``mult`` or ``MF`` is not 1,
- a device of the netlist has no place in the rows, a placed device is not in the netlist, or a net of the script's channel order or labels is on no device.

The script deletes the old GDS before it starts, and it leaves Magic with exit status 1 on any error, so that a failed run never leaves a stale GDS behind.

How a block is drawn
--------------------

Each device is drawn by the kit's own generator (``magic::gencell``) inside a cell of the project, ``csa_shaper_<device>``, with a guard ring. The library reads the generated rectangles back to find every terminal. The generator does not join the fingers of a device, so the library joins the gate contacts with a metal1 bar and the drain and source columns with one metal2 bar each. The bars cross the diffusion where the fingers are wide enough and run below the device otherwise. A resistor longer than 25 um is drawn as equal segments in series inside one guard ring. A MIM capacitor's top plate is carried out on metal4 to a metal3 landing 1.5 um from the capacitor.

Every terminal gets a metal3 riser up to the routing channel above its row. Each net has one metal4 track in each channel it uses, with a via3 where a riser meets it. A net found in several channels is joined by a metal3 spine to the left of the rows. The ports ``in``, ``out``, ``vdd`` and ``vss`` are labelled on metal3 in the top cell. The inner nets ``co``, ``xbias_vptat`` and ``xbias_st``, which the startup bench probes, are labelled on their metal4 tracks so that a bench can reach them in a layout fault.

The library runs no design-rule check of its own. DRC and LVS are the sign-off's, in `signoff run`.

Device table
------------

=================================  ===========  ==========================================
Device                             Terminals    Notes
=================================  ===========  ==========================================
nfet_01v8, nfet_01v8_lvt           d g s b      b is the p-tap guard ring
pfet_01v8, pfet_01v8_lvt           d g s b      b is the n-well tie ring
res_high_po_*, res_xhigh_po_*      p m b        b is the p-tap guard ring
cap_mim_m3_1                       top bot      top is the metal4 plate
cap_var_lvt, cap_var_hvt           g nw b       see the note on licon.16 below
=================================  ===========  ==========================================

MOS widths are the total over all fingers, as in the schematic netlist. Every p-tap ring taps the one substrate, so all of them must be on the same net, and a PMOS ring must not be on that net. The library refuses a size that the generator would change, ``m`` or ``ny`` other than 1, and a multi-finger device shorter than 0.26 um with fingers narrower than about 1 um.

LVS
---

Magic extracts each finger as a device of W/nf, and netgen merges parallel devices, so a schematic device of ``W=100 nf=10`` matches ten fingers of 10 um. Series resistor segments are merged too, so the schematic lists each resistor once with its total length. With ``-spice FILE`` the library writes its device list as a netlist in the format of the xschem symbols' ``lvs_format``, which is useful for checking the library on its own (``layout/sky130/demo.tcl``).

Known limits
------------

Magic 8.3.629 with the installed sky130A rules flags every cap_var_lvt gate as licon.16 ("All taps must be contacted"), even on the kit's own generated varactor, while cap_var_hvt is not flagged and the KLayout deck flags neither. The channel therefore uses no cap_var_lvt. Each net takes a whole track in every channel it uses, so the routing takes most of the area.
