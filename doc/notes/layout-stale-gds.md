# layout: stale GDS after a script error

Magic exits with status 0 when the layout script stops on a Tcl error, and the first third cut of the floorplan failed on an unset array element while `make layout` still reported success. The GDS of the previous cut stayed in build/layout, so `signoff run signoff/fine_core.toml --only drc` passed on a layout that the script no longer drew.

Fix: the `layout` target removes the GDS before Magic runs and fails when the Magic log holds an error line.
