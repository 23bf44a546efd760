# bias: VBP late at EN after the diodes shrank

When the diodes were narrowed to recentre the period on the supply divider, MN1 and MP0 shrank with MN0, so the VBP branch fell from about 16 to 10 uA. At tt, -20 C, 1.62 V the mean of VBP over periods 2 to 7 was 31 mV off its settled value and period 2 was 16.6% long (bench ring at tt, first run of the divider). At 85 C and 1.62 V it was still 5 mV and 1.9%.

Fix: MN1 is twice MN0 and MP0 is 6.6 um, so the VBP branch carries twice the diode current. The wider MP0 also shortened the period by about 8% at tt, 1.8 V (a quick 560 ns copy of bench ring, 2.51 to 2.32 ns), so MN0 went from 1.1 to 1.2 um to bring it back to 2.50 ns. The combination above then reads 0.23 mV and 0.50% (bench ring at tt, second run).
