# ring: first periods slow at cold because of the samplers

With STOP low the first cut's sampler tails floated. The samplers on N0 and N2, which rest low, started with their tail near VREF minus a threshold and charged it by subthreshold current, so the load on the ring fell slowly after EN. At ss, -20 C this added about 0.7% to the early periods (bench ring, quick copy with a 200 kOhm leak on the tail, 0.98% down to 0.41%), and early in the gate the period drifted by 0.4 to 0.8%.

The start-charge parts of the bias were sized to offset it at the time: the VBN capacitor is 30 um by 30 um and the VBP dummy is a high-threshold PMOS. A larger capacitor (40 um by 40 um) left VBN and VBP unsettled at EN at ss, -20 C and raised the error to 4%.

Fix in the sampler: a PMOS precharges TAIL to VDD while STOP is low, so the input pair sits with drain, source and tail at VDD and draws no current, and its load on the node depends only on the node voltage. The worst period error from period 2 at slow is now 0.047% (bench startup, slow), against 0.79% before.
