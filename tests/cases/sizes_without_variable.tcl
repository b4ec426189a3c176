# Sizes case that sets widths but no variable sizes

set widths {
    small_amp {
        M1 {model nfet_01v8 W 4 L 0.5 nf 2}
    }
}
