ctrl: ports and registers
=========================

1. Design
---------

``ctrl`` is the loop's control logic, written in synthesisable SystemVerilog
under ``rtl/``. It runs in three clock domains. The sequencer, band search
and the stopped-clock watch run on ``ref_clk``, the accumulator, the offset loop,
the gain loop (LMS) and the lost-reference watch run on ``div``, and the
register block runs on ``pclk``. Every signal that crosses from one domain to
another passes a two-flop synchroniser, except the three exceptions of
section 4.

After ``rst_n`` the bias is off and ``hold``, ``pfd_rst`` and ``div_rst``
are asserted. Setting ``control.enable`` starts the sequence:

1. ``en`` is asserted and vctrl is allowed 5 us (750 reference cycles) to
   settle on ``vmid``.
2. ``div_rst`` is released and band search runs with ``hold`` asserted and
   ``vstep`` = 01. Each band is judged by the divided edges counted over
   1024 reference cycles against a target of 1024, and the nearer of the last
   two bands is kept.
3. Two counts of 8192 reference cycles each, with ``vstep`` = 01 and 10, give
   the Kvco counts, and the pump trim is looked up from their difference.
   ``vstep`` then returns to 00 for another 5 us.
4. ``pfd_rst`` and ``div_rst`` are asserted for four reference cycles, then
   ``hold``, ``pfd_rst`` and ``div_rst`` are released on the same rising
   edge of ``ref``. Neither output reaches an analog cell.
5. The offset loop and the LMS start at once from ``gain_init``. Lock is
   declared once the LMS reports g settled and the BBPD ones count of
   two windows of 64 divided edges is each within 32 +- 12. Lock ends when
   two windows in a row are each outside 32 +- 28 on the same side. A
   single window is not enough, because in lock the offset loop dithers
   ``btrim`` between two codes, and where one code moves the flop's
   threshold by more than the jitter at the flop (1.05 ps a code at slow
   in the blocks bench, schematic),
   one window at a code can hold almost only ones or only zeros; the
   dither turns the count over within about one window.

Loss of lock, a lost reference (no reference edge in four divided periods)
and a stopped divided clock (no divided edge in eight reference cycles while
the dividers run) each send the sequencer back to step 1 with ``hold``
asserted.

The LMS pairs the decision for edge k with the residue r_k and adds
sign(bbq) x (r_k - rbar) to a correlation, where rbar is a first-order
low-pass of r with a corner near 1.5 MHz. When the correlation passes 1024
(in units of 2^-10) g moves by one step, 2, 1, 1/2 and then 1/4 code. The
gain loop holds while the decision has kept its value for 16 divided edges,
because such a run means the error is outside the BBPD's range. The step
shrinks when the net move of g over a block of four steps is zero or turns
against that of the block before, and when 512 updates pass without a step.
One more such event in the finest step marks g as settled. g is frozen, and
counts as settled, on an integer channel and while ``lms_enable`` is 0, and
``fail`` is set when g would leave 160 to 480 codes. The offset loop moves
``btrim`` by one code each time the ones excess reaches 8, 16, 32 or 64 in
the same four steps. A one means the reference came late, so an excess of
ones lowers ``btrim``.

2. Ports
--------

The ports of ``ctrl`` are listed below. Every output is driven by a flop, by
an OR of two flops or by a constant-parameter multiplexer, and is known as soon
as ``rst_n`` is asserted.

==================  =====  =======  =========================================
Port                Dir    Domain   Description
==================  =====  =======  =========================================
``ref_clk``         in     .        150 MHz reference (``ref`` is a
                                    SystemVerilog keyword)
``div``             in     .        divided clock from the CMOS 2/3 chain
``pclk``            in     .        register clock
``rst_n``           in     async    reset, active low
``bbq``             in     ref_clk  BBPD decision, 1 when ``dtc_out`` rose
                                    before the delayed reference
``s_apb_*``         both   pclk     APB4 port (8-bit address, 16-bit data)
``en``              out    ref_clk  bias enable
``vstep[1:0]``      out    ref_clk  ``vmid`` step: 00 nominal, 01 +0.1 V,
                                    10 -0.1 V
``hold``            out    both     vctrl held at ``vmid``, also asserted
                                    directly by a lost reference
``pfd_rst``         out    both     not connected: the PFD has no reset
``div_rst``         out    ref_clk  resets the divided-clock domain of
                                    ``ctrl``; the CMOS dividers have no
                                    reset
``trim[2:0]``       out    ref_clk  pump current 220 uA x (0.6 + 0.1 trim)
``band[4:0]``       out    ref_clk  oscillator band, higher code is faster
``p[3:0]``          out    div      divider modulus control (16 + p cycles)
``code[8:0]``       out    div      DTC code, moves on the falling edge of
                                    ``div``
``btrim[5:0]``      out    div      BBPD reference-path trim, 32 nominal,
                                    higher code delays the reference
==================  =====  =======  =========================================

The APB signals are ``s_apb_psel``, ``s_apb_penable``, ``s_apb_pwrite``,
``s_apb_pprot[2:0]``, ``s_apb_paddr[7:0]``, ``s_apb_pwdata[15:0]`` and
``s_apb_pstrb[1:0]`` in, and ``s_apb_pready``, ``s_apb_prdata[15:0]`` and
``s_apb_pslverr`` out, with the names that PeakRDL regblock writes.

The co-simulation wrapper ``ctrl_cosim`` has one input vector ``in[3:0]``
and one output vector ``out[32:0]``, with ``pclk`` tied to ``ref_clk`` and
the APB port idle. d_cosim gives the first node of a list to the top bit, so
a deck lists the nodes in the order below.

========  ==================================================================
Vector    Nodes, top bit first
========  ==================================================================
``in``    ``bbq rst_n div ref_clk``
``out``   ``en vstep1 vstep0 hold trim2..0 code8..0 btrim5..0 band4..0
          p3..0 pfd_rst div_rst``
========  ==================================================================

Its parameters are ``LOCKED`` (1 starts in ``TRACK`` with the offset loop and
the LMS in their finest step and g settled), ``RATIO``, ``GAIN``,
``PRESET``, ``BAND``, ``TRIM`` and ``BTRIM``.

ngspice-45's Icarus bridge never leaves time 0 with a 33-bit output vector,
so decks instantiate one of two narrower wrappers of ``ctrl_cosim``, with
the same input vector and parameters.

==================  ==========================================================
Wrapper             ``out``, top bit first
==================  ==========================================================
``loop_cosim``      ``code8..0 p3..0 btrim5..0`` (loop bench; prints g and
                    ``btrim`` at every divided edge)
``ref_loss_cosim``  ``hold pfd_rst`` (lost-reference bench)
==================  ==========================================================

3. Registers
------------

The register map is generated from ``rtl/chargeramp.rdl``. Addresses are in
bytes and every register is 16 bits wide.

=======  ================  ======  ======  ==================================
Address  Register          Bits    Reset   Description
=======  ================  ======  ======  ==================================
0x00     ``control``       [0]     0       ``enable``: bias on, sequence runs
.        .                 [1]     1       ``lms_enable``: g may move
.        .                 [2]     1       ``offset_enable``: btrim may move
.        .                 [3]     0       ``restart``: single pulse, new
                                           band search
0x02     ``channel_int``   [4:0]   30      integer part of N
0x04     ``channel_frac``  [15:0]  0       fraction of N, units of 2^-16
0x06     ``gain_init``     [15:0]  20288   starting g, units of 1/64 code
0x08     ``status``        [0]     .       ``lock``
.        .                 [1]     .       ``fail``: g left its range or
                                           the Kvco count was not positive
.        .                 [2]     .       ``ref_lost``
.        .                 [3]     .       ``div_stopped``
.        .                 [7:4]   .       ``state`` (section 5)
0x0A     ``band_trim``     [4:0]   .       ``band``
.        .                 [10:8]  .       pump ``trim``
0x0C     ``gain``          [15:0]  .       g, units of 1/64 code
0x0E     ``btrim``         [5:0]   .       BBPD trim
0x10     ``kvco_high``     [15:0]  .       divided edges, ``vstep`` = 01
0x12     ``kvco_low``      [15:0]  .       divided edges, ``vstep`` = 10
=======  ================  ======  ======  ==================================

Control values are synchronised bit by bit and must be written while
``control.enable`` is 0, or before ``control.restart``. Read-back values are
also synchronised bit by bit, so a value read while it moves can be torn.
``ref_lost`` and ``div_stopped`` are kept until ``restart`` is written or
``enable`` is cleared, because recovery clears the live flags within
microseconds.

4. Timing exceptions
--------------------

``bbq`` is retimed on the falling edge of ``ref_clk`` and read by the LMS on
the rising edge of ``div`` with no synchroniser, because the decision for
edge k must be paired with the residue of edge k one divided cycle later. In
lock the two edges are half a reference period apart.

``div_rst`` resets the divided domain directly, without a release
synchroniser. The CMOS dividers have no reset and keep running through
``div_rst``, so its release is asynchronous to a running ``div``.

The lost-reference flag is a ``div`` flop that asserts ``hold`` (and
``pfd_rst``, which reaches nothing) through an OR gate, so the pump stops
without waiting for ``ref_clk``. The sequencer clears it through
``div_rst`` when the reference returns.

5. Sequencer states
-------------------

The ``status.state`` codes are listed below.

=====  ===========  ===========================================================
Code   State        Outputs and exit
=====  ===========  ===========================================================
0      ``IDLE``     bias off, everything held, waits for ``enable``
1      ``SETTLE``   bias on, vctrl settles for 750 reference cycles
2      ``SEARCH``   band search and Kvco counts, dividers running
3      ``ALIGN``    ``pfd_rst`` and ``div_rst`` for four reference cycles
4      ``TRACK``    loop closed, offset loop and LMS running, waits for lock
5      ``LOCKED``   lock declared, watches for loss of lock
6      ``RECOVER``  everything held for four cycles, then ``SETTLE``
=====  ===========  ===========================================================

6. Parameters
-------------

The parameters of ``ctrl`` that a testbench may change are listed below.

===================  ========  ==============================================
Parameter            Default   Meaning
===================  ========  ==============================================
``HOLD_CYCLES``      750       reference cycles allowed for vctrl to settle
``SEARCH_CYCLES``    1024      reference cycles of one band count (M)
``KVCO_CYCLES``      8192      reference cycles of one Kvco count
``SEARCH_VSTEP``     01        ``vstep`` during band search (target vctrl)
``KVCO_NOMINAL``     55        Kvco count difference at which trim 4 is right
``SETTLE_CYCLES``    16        reference cycles after a band change
``LMS_THRESHOLD``    1024      correlation at which g moves one step
``LOCK_WINDOWS``     2         good windows before lock is declared
``LOCKED_START``     0         start in the loop-closed state (cosim)
``START_RATIO``      1922389   N in units of 2^-16 when ``LOCKED_START``
``START_GAIN``       20288     g when ``LOCKED_START``
``START_BAND``       16        band when ``LOCKED_START``
``START_TRIM``       4         pump trim when ``LOCKED_START``
``START_BTRIM``      32        BBPD trim when ``LOCKED_START``
``PRESET``           0         first residue of the accumulator
===================  ========  ==============================================
