# Sizes case that tries to run a program, which the safe reader refuses

set sizes [exec echo small_amp {M1 {model nfet_01v8 W 4 L 0.5 nf 2}}]
