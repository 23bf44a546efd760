# layout: kit generator broken under micron units

With `units microns` set before the devices were placed, the kit's MOS generator drew the four-finger starving PMOS with overlapping contacts and gates narrower than 0.42 um, and Magic's full rules reported 184 errors in the first draw of the ring. The same cell drawn under Magic's default units was clean. Part of the generator's drawing takes plain numbers in the current units.

Fix: the layout script never changes Magic's units and gives every coordinate with an explicit `um`.
