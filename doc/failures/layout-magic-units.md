# Drawn attenuator 200 times too large

The first GDS of the attenuator came out 8.8 mm wide, with 11 million contacts in the substrate ties. The drawing script gave its coordinates in Magic's internal units (0.005 um on this kit), but the kit's magicrc leaves Magic in microns, so every `box values` was read as microns.

The script now sets `units internal` before it draws anything. The kit's device generator saves the units it finds and restores them after each device, so the setting holds through the whole script.
