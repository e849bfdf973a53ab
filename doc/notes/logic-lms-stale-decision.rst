Logic: gain drift while the reference is lost
=============================================

In a scratch Icarus run (behavioural divided clock, random ``bbq``) the
reference was stopped while locked. ``hold`` and ``pfd_rst`` rose within
50 ns, but g moved from 20384 to 19648 before the sequencer recovered,
because the retimed decision stopped changing and the LMS kept correlating
it with the residue.

The LMS now runs only while ``ref_lost`` is clear, so g returns to
``gain_init`` with the rest of the start-up when the reference returns.
