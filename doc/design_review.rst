Design review: cases of the second review
=========================================

Cases found by reading the first plan of the work and the specification (second review). Each
held for that plan as written; the plan as it stands now is Architecture (doc/architecture.md). The state of each is what this repository shows now.

1. Settle judged against the value at 1 us
-------------------------------------------

The first plan took each final value of the ``enable`` bench from the waveform at 1 us. With a
long hold time constant, REF released 50 mV short of OUT creeps only a few millivolts by
1 us, so it counts as settled while the error is twice the signal. ``sequencer_skip_fs``
is still caught, so the fault gives false comfort.

Rule for the bench: the final values of OUT and REF come from a DC operating point with EN
high and the same input current, where REF equals OUT; never from the transient.

State: fixed. ``benches/sg13g2/enable.sp`` takes the final values of OUT, REF and the supply
current from a DC operating point of a second instance of the cell, ``xfin``, with EN high,
FS low and the same dark input. tests/test_bench_enable.py keeps the case: OUT at 500 mV, REF
released at 450 mV on a 20 us hold, must fail the measure; REF 0.05 % inside the band passes
and 0.05 % outside fails.

2. No row sees the gm2 bias start late
--------------------------------------

A constant-gm reference has a zero-current state. The first plan's ``op`` and ``ac`` benches start
from a DC solution and its ``enable`` bench looks only at OUT and REF, which reach the same
dark levels with the gm2 tail on or off. A reference that starts late, or never, leaves the
gm2-off bandwidth while ``ready`` is high.

State: the cause is gone from this design. The SG13G2 core has no constant-gm reference: the
gm2 pair runs from a resistive tail and is biased at M1's gate voltage, so it carries a copy
of M1's current from the moment the EN header conducts (doc/design-notes-sg13g2.md).
tests/test_startup.py runs the schematic from 0 V on every node with EN rising at 1 ns: the
supply current comes within 1 % of its DC operating-point value, and stays there, in under
5 ns at tt, ss_hot_rhigh and ff_cold_rlow (0.56, 0.68 and 0.47 ns with the cell of commit 219dc4d). The
supply-current condition stays part of the rule for the enable bench: settle_ns also waits
until the VDD current stays within 1 % of its enabled operating-point value; the enable bench
now does so, against the current of ``xfin``'s operating point, and tests/test_bench_enable.py
has a case in which the supply current settles last.

3. REF captured in the dark
---------------------------

The first plan did not say whether light is present during the FS window. If data starts after FS
is released, REF holds the dark level and OUT - REF swings from 0 to -20 mV instead of about
zero; the ``eye`` figure still reads an opening near 20 mV and passes.

Rule for the bench and the sequencer: a balanced preamble is present throughout the FS window;
the eye bench drives it from the request and measures the opening about OUT - REF = 0 from
``ready`` on.

State: not built yet (eye bench; Architecture, section 13, step 8). The sequencer is built; it holds FS for a
fixed count of cycles whatever the input does, so the rule falls on the eye bench's stimulus. It
stands in the reason of the pending row ``stretch:eye``.
