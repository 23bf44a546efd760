# aqc: trip point raised by coupling from IN

Under the real avalanche slope the trip inverter switched at about 1.0 V, against 0.62 V static (bench aqc_tb, tt). The long pull-up PMOS had its gate on IN, so IN's fast edge coupled into the sense node and lifted it to 2.07 V.

Fix: the pull-up is a small PMOS gated by IN in series with a long PMOS whose gate is tied to VSS. The dynamic trip is now 0.78 to 0.92 V over every process, supply and temperature end, below the 1.18 V where the avalanche current falls to 20 uA.
