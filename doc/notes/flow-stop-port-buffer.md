# flow: port buffer on STOP

The flow's port buffering put the platform's port buffer, a delay cell of about 0.41 ns at slow, between the STOP pin and S0, S4 and EARLY (make flow, timing report of the routed block). That delay moves the STOP edge that the logic sees against the samplers and so shifts both apertures by more than a bin at slow.

Fix: DONT_BUFFER_PORTS = 1 in flow/config.mk, and the constraints bound STOP's own wire with a 1 ns maximum delay. STOP now reaches the three flops on a wire.
