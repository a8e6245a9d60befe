The row the cell file chose (mean @MEAN_PS@ ps) is **not** the fastest of this
sweep: share @BEST_SHARE@, MN2 @BEST_MN2@ um, Nx @BEST_NX@ gives a mean of @BEST_PS@ ps
(@GAIN_PCT@ % less; rise @BEST_RISE_PS@ ps, fall @BEST_FALL_PS@ ps against
@CHOSEN_RISE_PS@ ps and @CHOSEN_FALL_PS@ ps).  The cell file's header says its row
gave the least mean delay at typ; @AT_CORNER@.
