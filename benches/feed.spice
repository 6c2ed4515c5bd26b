* supply, trim at mid code, device under test and antenna feed; each deck drives pol
vsup vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
xdut vdd 0 din pol trim0 trim1 outp outn guiska

rfeed outp outn 100
cfeedp outp 0 0.3p
cfeedn outn 0 0.3p
