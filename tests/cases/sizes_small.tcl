# Small sizes case for the reader tests

set sizes {
    small_amp {
        M1 {model nfet_01v8 W 4 L 0.5 nf 2}
        M2 {model pfet_01v8_lvt W 8 L 0.5 nf 4}
    }
}
