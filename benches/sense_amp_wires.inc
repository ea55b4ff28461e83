* Wire loads inside the schematic sense amplifier xsa, shared by the offset, bias and latch benches
* From the extracted read column (signoff extract signoff/read_column.toml read_column), with the
* coupling across each pair as its own capacitor
cwire_outp xsa.xcore.outp vss 5.96f
cwire_outn xsa.xcore.outn vss 5.96f
ccouple_out xsa.xcore.outp xsa.xcore.outn 0.48f
cwire_holdp xsa.auxp vss 4.59f
cwire_holdn xsa.auxn vss 6.79f
ccouple_hold xsa.auxp xsa.auxn 0.64f
cwire_sa_p xsa.xcore.sa_p vss 3.8f
cwire_sa_n xsa.xcore.sa_n vss 3.64f
ccouple_sa xsa.xcore.sa_p xsa.xcore.sa_n 0.79f
cwire_xp xsa.xcore.xp vss 1.64f
cwire_xn xsa.xcore.xn vss 1.62f
ccouple_x xsa.xcore.xp xsa.xcore.xn 0.36f
