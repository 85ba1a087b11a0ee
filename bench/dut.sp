* Bench world: the whole driver on the cell's pin
xdut vdd 0 en ibias inp inn ftrim4 ftrim3 ftrim2 ftrim1 ftrim0
+ otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 outp outn tokdrive
