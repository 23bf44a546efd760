# ring: rise and fall slews unequal

With both mirrors at a ratio of 6, the rising slews were 1.4 times slower than the falling ones (bench ring, tt), so alternate bins were unequal.

Fix: the starving devices were resized to 3.7 times the NMOS diode and 4.6 times the PMOS diode, which brings the stage slews within 2%. The PMOS starving device is drawn as four fingers to cut its drain junction, because its charge sharing into the node made rising outputs about 12% early. The bins are then within about 5.5% at tt.
