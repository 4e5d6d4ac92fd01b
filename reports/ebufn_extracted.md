# ebufn_8 from the extracted netlist

These figures come from `tclsh bin/actis run -plan plans/ebufn_extracted.tcl -jobs 6` on the tree committed with this report, after which `actis check-trend`, `actis check-crossover` and `actis validate` were run again with a pending file made of their own rows, because `signoff/pending` lists the ci plan's misses only. `sta/read_all.tcl` read the three flat-derate libraries cleanly. No fitted library was written, because every timing group misses at every held-out corner. The plan has the ci plan's corners and fit variants (entry, entry and smooth+residual), and the extracted netlist is the one `actis extract` writes.

## Z capacitance with the driver off

The written value is the larger of A low and A high, each the mean of a rising and a falling ramp. With A low it was 16.6 fF at tt_025C_1v80 in an earlier run of the same plan.

| Corner | Rise (fF) | Fall (fF) | Written (fF) |
|---|---|---|---|
| tt_n40C_1v10 | 13.95 | 14.67 | 14.11 |
| tt_n40C_1v20 | 14.64 | 15.43 | 14.71 |
| tt_n40C_1v40 | 15.76 | 15.95 | 15.32 |
| tt_n40C_1v80 | 17.24 | 16.58 | 16.52 |
| tt_025C_1v10 | 16.32 | 16.19 | 15.14 |
| tt_025C_1v40 | 17.61 | 16.78 | 16.51 |
| tt_025C_1v80 | 18.65 | 17.21 | 17.86 |
| tt_100C_1v80 | 20.08 | 18.48 | 19.28 |
| tt_125C_1v10 | 19.21 | 17.20 | 17.82 |
| tt_125C_1v20 | 19.47 | 17.34 | 18.22 |
| tt_125C_1v40 | 19.88 | 17.83 | 18.86 |
| tt_125C_1v80 | 20.38 | 18.92 | 19.65 |

Rise and fall are each the larger over A's states, so they need not come from the state that sets the written value.

## check-tristate

At each of the ten corners with a direct library (the nine training corners and tt_100C_1v80) the centre entry of all ten Z tables agreed with the second deck at the external load within the bound. The worst was 0.02 of the bound (disable cell_fall at tt_n40C_1v40). Each corner took six transients and 24 to 27 s of ngspice CPU time.

## Held-out errors

Worst error in units of the bound max(5%, 2 ps), by the interval rule, and the tables within the bound at every entry, centre and interval. Each group has four tables.

| Group | Corner | Fitted | Alpha-power part | Flat derate |
|---|---|---|---|---|
| A to Z | tt_100C_1v80 | 2 of 4, 2.93 | 0 of 4, 3.98 | 0 of 4, 16.59 |
| A to Z | tt_n40C_1v20 | 0 of 4, 4.43 | 0 of 4, 4.65 | 0 of 4, 40.62 |
| A to Z | tt_125C_1v20 | 1 of 4, 3.11 | 0 of 4, 3.11 | 0 of 4, 19.30 |
| TE_B enable | tt_100C_1v80 | 1 of 4, 4.10 | 0 of 4, 6.26 | 0 of 4, 35.88 |
| TE_B enable | tt_n40C_1v20 | 0 of 4, 11.43 | 0 of 4, 11.43 | 0 of 4, 40.64 |
| TE_B enable | tt_125C_1v20 | 0 of 4, 6.61 | 0 of 4, 6.61 | 0 of 4, 18.83 |

The disable groups are direct at every corner and are not judged. The flat-derate library scales them like any delay.

## Checks of the fit

`actis check-trend` judged 1,111 entries at the three training supplies whose direct runs differ beyond the bound between -40 C and 125 C, and 45 of them have the other sign in the alpha-power part. `actis check-crossover` scanned A to Z at 0.122 ns and 33.5 fF. Neither the fit nor the direct runs change sign for cell_fall from 1.10 to 1.95 V. The fit of cell_rise changes sign once between 1.54 and 1.94 V, and the direct runs do not.

## Cost

The first run of this plan from an empty cache simulated 6,438 transients in 1,384 s of ngspice CPU time (peak memory 80 MB), with the same stages and point counts as the run above, before the written Z capacitance became the larger state's. The fit took 0.62 million evaluations and 22 s of CPU time.
