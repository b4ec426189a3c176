# Shunt-LDO sizes

# Starting sizes for the error amplifier, chosen from the probes in
# doc/error_amp.rst, and for the PG driver, from the probes of the guide
# LDO loop study, sections PG driver and The driver's bias, until the
# sizing engine writes this file. W is the total width in um, L the length
# in um, nf the finger count.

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
        MPULLUP    {model pfet_01v8_lvt W 32 L 0.75 nf 4}
        MCASP      {model pfet_01v8_lvt W 32 L 0.75 nf 4}
    }
    pg_driver {
        MN      {model nfet_g5v0d10v5 W 20 L 0.5 nf 2}
        MDIODE  {model nfet_g5v0d10v5 W 40 L 0.5 nf 4}
        MBIASN  {model nfet_g5v0d10v5 W 20 L 2 nf 4}
        MBIASM  {model nfet_g5v0d10v5 W 20 L 2 nf 4}
        MPDIODE {model pfet_g5v0d10v5 W 40 L 1 nf 4}
        MPULLUP {model pfet_g5v0d10v5 W 60 L 1 nf 6}
        MPGATE  {model pfet_g5v0d10v5 W 120 L 1 nf 12}
    }
}
