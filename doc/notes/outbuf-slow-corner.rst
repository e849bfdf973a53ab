outbuf: no toggle at the slow corner
====================================

The output buffer is unchanged. Its bench now writes the 4.6 GHz run for
``scripts/outbuf_post.tcl``, which gives the duty cycle of the worse output,
skipped cycles and supply power (buffer and bias cell) over ten cycles after
4 ns. At typical the rows pass (48.16 %, 0 skipped, 11.68 mW). At the fast
corner the power row fails (14.77 mW against 12 mW) and at the slow corner no
output edge appears, so no row is measured. The runs are
``signoff sim signoff/chargeramp.toml outbuf --corner CORNER --samples 0``
into ``build/signoff/final_outbuf_CORNER`` (schematic).

Cause
-----

At the slow corner (ss, 1.14 V, 125 C) a kit inverter driving twice its own
size has a delay of 52 ps and a 10 to 90 % rise of 86 ps, against a half
period of 109 ps at 4.6 GHz (2/4 um into 4/8 um, netlist deck
``build/scratch/inv_slow.sp`` on the slow models). Each stage of the present
chain (fanout 2.5) therefore loses swing unless its input is a sharp full
swing, and the AC-coupled first inverter gets a slow 0.7 V sine from the CML
pair. The cross-coupled inverters then hold the stage-2 pair in one state.

Attempts
--------

These variants were netlist edits of ``outbuf`` in scratch decks at 4.6 GHz
with the same load and bias cell. None was drawn.

=============================================  ==========================================
Variant                                        Result at the slow corner
=============================================  ==========================================
DC-coupled second CML pair, 1.2 mA, 1.3 kOhm   no toggle, stage-2 inverter reaches 0.58 V
Second CML pair, AC-coupled self-biased chain  no toggle, swing decays stage by stage
Two mirror-load pairs, 0.6 mA, chain FO 2.5    no toggle; typical 39.4 %, fast 46.0 %    
Mirror-load pairs and a bp latch               no toggle; typical 47.3 %, fast 49.7 %
Tank AC-coupled straight into a FO 2 chain     no toggle, the fifth stage swings 0.7 V    
=============================================  ==========================================

The mirror-load pair gives a full swing at its output (0.1 to 1.07 V) but its
rising edge comes through the mirror and is slower, so its duty cycle moves
with the corner. A weak latch behind it restores 47 to 50 % at typical and
fast. Every variant that toggled at typical drew 8.8 to 15 mW there.

Open
----

The buffer needs stages whose own transition at the slow corner stays well
under 109 ps, that is a fanout near 1.5 or a CML pair with near full swing
ahead of the last two inverters, and its power then has to be brought back
under 12 mW at the fast corner. This case stays open.

The redesign in ``outbuf-every-corner.rst`` toggles at every corner.
