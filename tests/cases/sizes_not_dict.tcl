# Sizes case whose variable sizes is an odd list, not a dict

set sizes {small_amp M1 M2}
