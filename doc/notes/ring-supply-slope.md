# ring: period rose with the supply once the stages were current-limited

With a fixed reference current, a starved stage slews a larger swing at a higher supply, so the period rose about 27% from 1.62 to 1.98 V at ff, 85 C (bench ring).

Fix: a branch of kit poly resistor from VDD (res_high_po_0p35, L 145 um, about 162 kOhm, switched off in power-down) adds a supply-referenced share to the VBN diode, about 6 of 16 uA at tt. With L 87 um it over-compensated (3.14 ns at 1.62 V against 2.07 ns at 1.98 V at ss cold).
