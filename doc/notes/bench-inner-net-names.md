# benches: inner sampler nets not found on the extracted core

Once fine_core was drawn, every run of bench bins failed with "no such vector as 'high'". The deck built its probe names from a variable, v(xcore.xsample{$sampler}.op). signoff renames inner nets of a drawn block (xcore.xsample0.op becomes xcore.xsample0_op in the extracted netlist) only where the name is written out in the deck, so the built name pointed at nothing.

Fix: the deck names each sampler's OP and ON in full, in one branch a sampler. The aperture deck was checked for the same pattern and has none.
