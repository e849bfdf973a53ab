* ============================================================================
* lpf.spice               loop filter, ideal R and C
* ============================================================================

* Values are those of the kit devices at typical (rppd 2/46.2 um, 89 and 10
* cap_cmim units), read from an AC run of the cell.

.subckt lpf vctrl vss
R1   vctrl zero 6005.5
C1   zero  vss  120.58p
C2   vctrl vss  6.052p
.ends lpf
