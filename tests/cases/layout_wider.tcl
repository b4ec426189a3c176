# Layout case with wider devices

# The pull-up and pull-down are twice as wide, which must still draw.

set sizes {
    error_amp {
        MBIAS      {model nfet_01v8 W 2 L 2 nf 1}
        MTAIL      {model nfet_01v8 W 26 L 2 nf 13}
        MSINK      {model nfet_01v8 W 2 L 2 nf 1}
        MSTACK1    {model pfet_01v8_lvt W 2 L 0.75 nf 1}
        MSTACK2    {model pfet_01v8_lvt W 2 L 0.75 nf 1}
        MFB        {model nfet_01v8 W 40 L 1 nf 4}
        MREF       {model nfet_01v8 W 40 L 1 nf 4}
        MLOAD1     {model pfet_01v8_lvt W 8 L 0.75 nf 1}
        MLOAD2     {model pfet_01v8_lvt W 8 L 0.75 nf 1}
        MMIRROR    {model pfet_01v8_lvt W 8 L 0.75 nf 1}
        MCASMIRROR {model pfet_01v8_lvt W 8 L 0.75 nf 1}
        MNDIODE    {model nfet_01v8 W 4 L 0.75 nf 1}
        MPULLDOWN  {model nfet_01v8 W 16 L 0.75 nf 4}
        MCASN      {model nfet_g5v0d10v5 W 40 L 0.5 nf 4}
        MPULLUP    {model pfet_01v8_lvt W 64 L 0.75 nf 8}
        MCASP      {model pfet_01v8_lvt W 64 L 0.75 nf 8}
    }
}
