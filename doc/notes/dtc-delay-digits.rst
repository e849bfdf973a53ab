===================================
DTC: delays above 1 ns lost digits
===================================

The first full run of ``benches/dtc.sp`` took each delay as the difference of
two ``meas when`` times and wrote it with ``echo``. A ``meas`` result keeps
about seven significant digits, so at 2.5 µs into the run each absolute time
was rounded to 1 ps, and ``echo`` keeps about six digits whatever ``numdgt``
says. The INL read 2.45 ps with a DNL of 1.29 ps that the circuit did not have.
The deck now measures the delay itself with ``trig`` and ``targ`` and writes it
as whole picoseconds and hundredths, two integers joined by a separator
variable, which holds 0.01 ps at every delay the DTC can reach.
