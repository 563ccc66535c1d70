Guard rings of the switch row at the generator's pitch
======================================================

The transmission gates of sc_core were first placed at 2.13 µm, the width of the fixed box that the kit's generator gives a one-finger g5v0d10v5 device, so that the guard rings of neighbouring devices overlapped strip on strip. The layout passed LVS but failed DRC in both decks (`signoff run signoff/sc_core.toml --only drc,lvs,pex` on that first draw, which is not kept): 596 licon.2 errors where the side contacts of two overlapping rings of unequal height fell out of line, 51 hvntm.2 errors (92 in Magic's rules) because the n-tip implants of neighbouring NMOS lay 0.68 µm apart against 0.7 µm, and 8 nwell.2a and 16 nwell.8 errors in the notches between PMOS wells of unequal height. The gates now sit at a 2.2 µm pitch, the rings carry no contacts on the sides that merge (only the two devices at each end of the row keep their outer side contacts, where vss and vwell are tapped), and one nwell rectangle covers the whole PMOS row. `make layout` followed by `signoff run signoff/sc_core.toml` then reports no DRC violation.
