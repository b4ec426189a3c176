# Sizes that give MTAIL the model nfet_01v8_lvt, while its symbol is nfet_01v8

set sizes {
    error_amp {
        MBIAS      {model nfet_01v8 W 2 L 2 nf 1}
        MTAIL      {model nfet_01v8_lvt W 12 L 2 nf 6}
        MSINK      {model nfet_01v8 W 2 L 2 nf 1}
        MSTACK1    {model pfet_01v8_lvt W 2 L 0.5 nf 1}
        MSTACK2    {model pfet_01v8_lvt W 2 L 0.5 nf 1}
        MFB        {model nfet_01v8 W 40 L 1 nf 4}
        MREF       {model nfet_01v8 W 40 L 1 nf 4}
        MLOAD1     {model pfet_01v8_lvt W 6 L 0.5 nf 1}
        MLOAD2     {model pfet_01v8_lvt W 6 L 0.5 nf 1}
        MMIRROR    {model pfet_01v8_lvt W 6 L 0.5 nf 1}
        MCASMIRROR {model pfet_01v8_lvt W 6 L 0.5 nf 1}
        MNDIODE    {model nfet_01v8 W 3 L 0.5 nf 1}
        MPULLDOWN  {model nfet_01v8 W 18 L 0.5 nf 6}
        MCASN      {model nfet_g5v0d10v5 W 20 L 0.5 nf 2}
        MPULLUP    {model pfet_01v8_lvt W 36 L 0.5 nf 6}
        MCASP      {model pfet_01v8_lvt W 36 L 0.5 nf 6}
    }
}
