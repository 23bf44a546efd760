# layout: gate contacts of short multi-finger devices

The third cut first drew the switch devices with two fingers of 1.5 um. For a gate length of 0.15 um the kit's generator staggers the gate contacts of adjacent fingers, one above and one below the diffusion, even with the bottom contacts switched off. The metal1 strap that joins the gate pads then ran into the source and drain metal, and Magic's full rules reported 163 metal1 spacing errors and 18 minimum-area errors in `signoff run signoff/fine_core.toml --only drc`. Straps along the gate pads of single-finger devices at 0.15 um failed the same way.

Fix: the switch devices, the bypass devices and the start cell are drawn with one finger each, and their gate vias sit on the generator's own pad at the device centre. Only the starving devices, at 0.5 um, are split into fingers (MPS 6 fingers, 5 in stage 0, and MNS 3 fingers), with the total width of the schematic.
