==================================
DTC: short bench set-up failures
==================================

The short bench (``benches/dtc.sp``) measures codes that jump by 8, so its
marks and code bits are piecewise-linear sources filled by the control
section. Two faults in the control language placed them wrongly without any
error.

The mark offsets were first written as ``compose offsets values -300p -275p
...``. ``compose`` reads each minus sign as a subtraction, so the vector held
8 values instead of 16 and the loop ran past its end with only a warning
("upper limit 8 should be 7"). The marks landed away from the decision, and
code 0 read 864.85 ps at typical instead of the full bench's 865.43 ps. The
offsets are now counted from 300 ps ahead of the expected delay, all positive,
and code 0 reads 865.43 ps in both benches.

``alter @vc$bit[pwl] = points`` inside ``foreach bit`` left every bit source
at 0 V. The shell reads ``$bit[pwl]`` as an element of the variable ``bit``,
so the device name never formed. The form ``alter vc$bit pwl = points`` gives
the expected levels.

The run time of the short bench is covered in the note on bench time
(``dtc-bench-time.rst``).
