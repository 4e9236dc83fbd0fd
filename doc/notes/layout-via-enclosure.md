# Via enclosure in the first layout run

## Failure
The first run of `layout/pfd_cp.tcl` left 6,364 errors in Magic's full rules, all of two kinds:
"Metal1 overlap of Via1 < 0.03um in one direction" at every pin and "Metal2 overlap of via2 <
0.045um in one direction" at every spine crossing.

## Cause
Magic's `via1` and `via2` contact types already include the minimum enclosure on all sides
(0.26 µm and 0.28 µm squares), and the kit wants more metal on two opposite sides (via.5a,
via2.4a). A 0.14 µm pin riser entering a 0.26 µm via from below, or a 0.26 µm track through a
0.28 µm via2, covers neither pair of sides in full.

## Fix
Each pin via gets a metal1 pad 0.26 × 0.32 µm, and each spine via a metal2 pad 0.40 × 0.28 µm.
Both decks then reported no violation.
