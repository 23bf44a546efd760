# sampler: bin error at the slow corner over 17% in a mismatch draw

Bench bins at slow gave a worst bin 15.3% off T/8 with nominal devices and 16.8% and 17.2% in two mismatch draws, so the second draw misses the 17% row (run with two samples at slow). The node crossings alone, with STOP held low, are already 14.4% off. Rising node edges at ss, 1.62 V, -20 C take 310 to 344 ps against 263 to 267 ps for falling ones, because the stage's rise and fall currents are not balanced there. The samplers add their offsets of about 20 mV rms on top.

Not fixed in the sampler. The rise and fall balance of the ring at the slow corner sets most of this error.
