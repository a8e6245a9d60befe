The row the cell file chose is the fastest of the sweep (mean
@MEAN_PS@ ps); the next is share @NEXT_SHARE@, MN2 @NEXT_MN2@ um, Nx @NEXT_NX@ at @NEXT_PS@ ps (@NEXT_PCT@ %).@CLOSE@
