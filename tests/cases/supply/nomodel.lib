* A made-up model file for tests/supply.test: a header without the
* rating line that zibel::supply reads.
* Model:                                VBIC (Rev.1.15)
.subckt npn13G2 c b e bn
.ends
