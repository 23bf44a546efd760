# ring: first periods slow at cold because of the samplers

With STOP low the samplers' tail nodes float. The samplers on N0 and N2, which rest low, start with their tail near VREF minus a threshold and charge it by subthreshold current, so the load on the ring falls slowly after EN. At ss, -20 C this adds about 0.7% to the early periods (bench ring, quick copy with a 200 kOhm leak on the tail, 0.98% down to 0.41%).

Not fixed in the sampler. The start-charge parts of the bias offset it instead: the VBN capacitor is 30 um by 30 um and the VBP dummy is a high-threshold PMOS, which cancels less where its overdrive is small. A larger capacitor (40 um by 40 um) left VBN and VBP unsettled at EN at ss, -20 C and raised the error to 4%. The worst period error over the twelve combinations is 0.74%, so the margin to the 1% limit is thin.
