# Sizes case with a word where the width of M1 belongs

set sizes {
    small_amp {
        M1 {model nfet_01v8 W wide L 0.5 nf 2}
    }
}
