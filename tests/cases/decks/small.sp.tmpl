* Zibel test template: @TITLE@
r1 in out @R@
c1 out 0 @C@
* @R@ again, to show that every copy is filled
.end
