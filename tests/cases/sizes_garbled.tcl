# Garbled sizes case: the dict never closes its brace

set sizes {
    small_amp {
        M1 {model nfet_01v8 W 4 L 0.5 nf 2}
