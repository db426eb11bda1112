# Rule measurement of the drawn core

## Measurement

benches/rules.py reads the GDS of ldo_core with KLayout's Python module and prints two figures for the rows rule_lu_b and rule_wide_metal_space. The layers are derived as in the kit's KLayout deck. N+ active is Activ outside pSD and nSD block (7/21), and the substrate is everything outside NWell, PWell block (46/21) and the edge of DigiSub. A substrate tie is P+ active in the substrate that holds a Cont. The kit's deck takes a tap without a contact as a tie too, so the script is stricter there.

The LU.b figure is the largest Euclidean distance from any point of N+ active in the substrate to the nearest tie, found by growing the ties with a 256-sided polygon and bisecting to 1 nm. The polygon is inscribed in the circle, so the figure reads high by at most 7.5e-5 of itself. A layout with no N+ in the substrate or no tie has no distance, and the script then exits with an error and prints no figure.

The wide-metal figure counts gaps under the values in the table below. A line is wide where it survives an opening by half the width, and the run is the length over which the wide part faces the other edge.

| Layer | Wider than | Parallel run over | Space |
|---|---|---|---|
| Metal1 | 0.3 um | 1 um | 0.22 um |
| Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TopMetal2, outside IND | 5 um | 50 um | 5 um |

A gap that breaks both rules of a layer counts twice, as the kit's deck would report it. Each counted gap is listed on stderr with its rule, space and place.

## Check against the kit's deck

The wide-metal cases of tests/measure/test_rules.py were placed in one layout and run through the kit's deck (run_drc.py, tables metal1, metaln, topmetal2 and latchup, flat mode, one process). The deck reported 9 gaps and the script 10. The extra one is two 0.5 um lines 0.21 um apart on Metal1, which the deck misses because its check of the metal against its own wide part is shielded by the second wide line's edge. The script runs the space check on the whole layer and only then asks whether a wide part faces the gap, so it does not share that miss. On the LU.b cases the deck flagged the N+ areas of the cases far and well_tap, which the script puts 25 um from a tie. It did not flag the case uncontacted, since it takes the uncontacted tap beside the N+ as a tie.
