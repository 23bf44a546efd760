# layout: devices off their placed height

A generator cell drawn with only one gate contact is centred on the channel and that contact together, so the channel sits 0.155 um (NMOS) or 0.18 um (PMOS) off the cell origin, towards the missing contact. Placed by its origin, every such device in the first draw landed off its planned height, and the straps and vias that were drawn to the planned columns failed Magic's rules.

Fix: the script places each device by its channel centre and moves the cell origin by that offset.
