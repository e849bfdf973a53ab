Divided edge moved with the modulus pattern
===========================================

The divided rising edge moved by up to 11 ps with the recent modulus pattern,
so the counts between edges read 28.993, 30.043 and 30.974 at 4.5 GHz
(``tb_divider.sp``, typ_1p20V_27C, schematic). The prescaler's own edges held
within 0.2 ps away from a swallowed cycle, and the three CMOS cells added less
than 1 ps. The spread came from ``cml2cmos``, whose output edge drifted from
26 to 40 ps after the tank crossing over each divided period.

The converter was AC-coupled through 73 fF into self-biased inverters with a
60 kOhm bias resistor. That 4 ns time constant is shorter than the divided
period, so the gate bias followed the duty of the prescaler output, which
changes with every divide-by-3 cycle.

The coupling was replaced by two DC-coupled NMOS pairs with PMOS mirror loads,
one for each phase, ahead of the existing inverters. The delay from the tank
crossing to the divided edge then varied by 0.03 ps over eleven counts that
hold every step between 29, 30 and 31 (``tb_divider.sp``, typ_1p20V_27C), so
no retiming flop was needed and the divided clock stays at ``out`` of the
last ``div23_cmos``. The first inverters were widened to 2 um NMOS to put
their threshold near the middle of the amplifier swing, which brought the
duty cycle to 49 % at 5.5 GHz (``tb_div23_cml.sp``, typ_1p20V_27C).
