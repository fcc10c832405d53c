# Planted open termination passed LVS

The planted fault that leaves the N half's tap 5 plate out of the drawing passed LVS. The drawing script saved the attenuator as a .mag beside the GDS, and the next run of Magic loaded that saved cell and painted over it, so the plate from the earlier run was still there in the patched layout.

The script no longer saves a .mag, and `make layout` removes any .mag in its output folder before Magic starts, so every run draws the cell from an empty one. With that, the open termination fails LVS as it should.
