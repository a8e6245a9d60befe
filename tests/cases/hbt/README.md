# npn13G2 tables for the tests of the sign-off (tests/hbtcheck.test)

Hand-made inputs of the sign-off of the npn13G2 look-up table, in the
format that the characterisation writes (OUT/CORNER/hbt/npn13G2.tsv).

Where the numbers come from: `typ.tsv` holds rows Nx = 1, 2 and 3 of a
table made for development, before the characterisation wrote tables, by a
throw-away script (Python with numpy, not kept) that followed the project's
definition of the columns with ngspice-45 runs of the kit's npn13G2 at the
typ corner (hbt_typ, 25 °C, selft=0, `.option gmin=1e-18 abstol=1e-18`):
Is and n from ln Ic against Vbe at Vcb = 0 where Ic is 1 nA to 1 µA per
unit of Nx (5 mV grid); Re from an open-collector flyback (slope of Vce
against Ie from a tenth of the rated current to the rated current); beta0,
C2 and Ne by least squares on ln Ib from 0.3 to 0.8 V where Ic is under
10 µA per unit of Nx; Ik by least squares on ln Ic from 1 nA per unit of Nx
to the rated current; Rc from the slope of Vce against Ic in saturation
(base current a tenth of the rated current, Vce 0 to 0.1 V) less Re; the
junction laws by least squares on ln C at 1 MHz on the 0.1 V grids of the
definition; tauf the intercept of 1/(2 pi fT) (fT = 5 GHz times |h21|)
against 1/Ic from 0.1 to 1 mA per unit of Nx at V_CE = 1.2 V, less
C_BC (Re + Rc).  With the sign-off's own decks these rows pass every
proof at typ; the tests plant their faults in copies of them.

The other files are `typ.tsv` garbled on purpose, one fault each:

| file | fault |
|---|---|
| typ_gap.tsv | the row of Nx = 2 is absent (allowed) |
| header_only.tsv | no row at all |
| bad_header.tsv | the header names Rc for Rc_ohm |
| spaces_header.tsv | the header separated by spaces |
| short_row.tsv | the row of Nx = 2 has 15 fields |
| long_row.tsv | the row of Nx = 2 has 17 fields |
| not_number.tsv | Re_ohm of Nx = 2 is "14.46O2" (a letter O) |
| nan.tsv | Re_ohm of Nx = 2 is "nan" |
| nx11.tsv | Nx = 11 |
| nx0.tsv | Nx = 0 |
| nx_fraction.tsv | Nx = 2.5 |
| duplicate.tsv | Nx = 1 twice |
| blank_line.tsv | an empty line between two rows |

## Decks of tests/hbt.test

Plain SPICE decks (not rendered from a template) that tests/hbt.test runs
with zibel::run at typ (hbt_typ, 25 °C), Nx = 1, selft = 0, to check the
row that `zibel::hbt extract` writes against measurements made another
way than the characterisation's own decks:

| file | made how, and what it checks |
|---|---|
| indep_gummel.sp | one operating point per Vbe of 0.45, 0.6, 0.85, 0.9 and 0.95 V, the collector held at the base's voltage by a source of its own (Vcb = 0): Is and n (Ic at 0.45 and 0.6 V), Ik (Ic at 0.85 to 0.95 V on the internal axis), beta0, C2, Ne (Ib at 0.45 and 0.6 V) |
| indep_cap.sp | AC at 10 MHz with the drive on the emitter (E-B) or on the collector (C-B) and the current read in the base source, at 0, 0.5 and 1 V reverse: the junction laws |
| indep_re.sp | open collector, base currents 0.3 to 1.2 mA (below the characterisation's range), one operating point each: Re from the slope of Vce against Ie |
| indep_rc.sp | saturation at Ib = 1.5 mA, collector currents 0.1 to 1.4 mA: Rc from the slope of Vce - Re Ie against Ic |
| indep_ft.sp | Vce = 1.2 V, Vbe 0.85 and 0.9 V (about 0.5 and 1.2 mA), \|h21\| at 20 GHz: tauf from fT = 20 GHz x \|h21\| at the two currents |
