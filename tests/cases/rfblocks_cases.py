#!/usr/bin/env python3
# ============================================================================
# rfblocks_cases.py       writes the divider and buffer test traces
# ============================================================================

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def write(folder, name, header, rows):
    path = os.path.join(HERE, folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as out:
        out.write(" ".join(header) + "\n")
        for row in rows:
            out.write(" ".join("%.6e" % value for value in row) + "\n")


# ---- divider traces ----------------------------------------------------------
# A sine input of 40 cycles at 5.5 GHz, 20 samples a cycle, and an output that
# rises 30 ps after the input crossings listed in edges and stays high for one
# input cycle.

def divider_trace(edges, cycles=40, frequency=5.5e9, samples=20, phase=0.3):
    period = 1.0 / frequency
    crossings = [(k + phase / (2 * math.pi)) * period for k in range(cycles + 1)]
    rises = [crossings[k] + 30e-12 for k in edges]
    rows = []
    for index in range(cycles * samples + 1):
        time = index * period / samples
        vin = math.sin(2 * math.pi * frequency * time - phase)
        high = any(rise <= time < rise + period for rise in rises)
        rows.append((time, vin, 0.6 if high else -0.6))
    return rows


header = ("time", "vin", "vout")
write("divider_good", "divide_55_by2.txt", header, divider_trace(range(0, 40, 2)))
write("divider_good", "divide_55_by3.txt", header, divider_trace(range(0, 40, 3)))
lost = [0, 3, 6, 9, 12, 14, 17, 20, 23, 26, 29, 32, 35, 38]
write("divider_wrong", "divide_55_by3.txt", header, divider_trace(lost))
write("divider_dead", "divide_55_by2.txt", header, divider_trace([]))
write("divider_short", "divide_55_by2.txt", header, divider_trace(range(0, 12, 2), cycles=12))

# a clean trace with one value garbled on line 100
write("divider_garbled", "divide_55_by2.txt", header, divider_trace(range(0, 40, 2)))
garbled = os.path.join(HERE, "divider_garbled", "divide_55_by2.txt")
with open(garbled) as trace:
    lines = trace.readlines()
lines[99] = " 2.74e-11  0.5x  -0.6\n"
with open(garbled, "w") as trace:
    trace.writelines(lines)


# ---- buffer traces -------------------------------------------------------------
# Cycles 17 to 31 at 4.6 GHz (3.7 to 6.7 ns), 50 samples a cycle. Each output is high for its duty
# fraction of every cycle, outn half a cycle after outp; skip names a cycle in
# which outp stays low. The supply draws a constant 9.5 mW.

def buffer_trace(duty_p, duty_n, skip=None, frequency=4.6e9, samples=50, first=17, cycles=31):
    period = 1.0 / frequency
    rows = []
    for index in range(first * samples, cycles * samples + 1):
        cycle, position = divmod(index, samples)
        outp = 0.6 if position < duty_p * samples and cycle != skip else -0.6
        outn = 0.6 if (position + samples // 2) % samples < duty_n * samples else -0.6
        time = index * period / samples
        vin = math.sin(2 * math.pi * frequency * time + 0.2)
        rows.append((time, outp, outn, vin, 9.5e-3))
    return rows


header = ("time", "outp_mid", "outn_mid", "vin", "power")
write("outbuf", "outbuf_even.txt", header, buffer_trace(0.50, 0.50))
write("outbuf", "outbuf_low_p.txt", header, buffer_trace(0.46, 0.52))
write("outbuf", "outbuf_high_n.txt", header, buffer_trace(0.52, 0.54))
write("outbuf", "outbuf_skip.txt", header, buffer_trace(0.50, 0.50, skip=25))
write("outbuf", "outbuf_stuck.txt", header, buffer_trace(0.0, 0.50))
