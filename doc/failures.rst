Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them.

Reference buffer output stuck
-----------------------------
The first refbuf split its output with a 1-fin inverting branch against a 2-fin cross-coupled pair. The pair
won and refo never toggled (refbuf cell bench, tt). The last gain stage was raised to 4 fins, the inverting
branch to 3 fins and the cross pair cut to 1 fin.

Latches without an operating point
----------------------------------
The operating point failed on the refbuf and bbpd latches (refbuf at tt, bbpd at ss) and on the counter's
dynamic nodes (tt), and div2 hit a singular matrix at ss. Regenerative and dynamic nodes have no unique DC
solution. The detector benches ramp the supply from 0 over 50 ps, and the divider benches start with ``uic``
and ``.ic`` on the internal nodes. A 1 TOhm shunt on every node made it worse.

Time step too small
-------------------
A 5 ps maximum step aborted the refbuf bench at the input node, and the divider bench collapsed its step at
ff/-40 C on the 100 Ohm clock source. Both benches now use a 2 ps maximum step.

Counter stuck in its reset pattern
----------------------------------
The first feedback taps of the Johnson counter were found with a logic model that took the first flop as
non-inverting. Every TSPC flop of the counter inverts, so the counter stayed in its reset pattern. The taps were
searched again with inverting flops (q5, q4b and q6b).

Glitch on a held-high TSPC output
---------------------------------
A counter flop output that should have stayed high dipped to 0.28 V at the rising clock edge (counter cell
bench, tt), from charge sharing with a discharged stack node and a race with the dynamic node. The NMOS gated
by the dynamic node was moved to the output side and the middle stage was given 2-fin NMOS.

Mismatch draws of zero
----------------------
The first mismatch helper drew ``gauss(0, vth_sigma, 1)``, whose spread is relative to a zero nominal, so every
draw was zero, and on the kit cells the appended parameter landed inside the ``$X=`` comments of the device
lines. The detector's mismatch bench showed the same offset for every seed. The draw is now
``agauss(0, vth_sigma, 1)`` and the comments are cut before the parameter is added. A test checks that two
seeds give different draws.

Shared kit-cell file
--------------------
Benches running together rewrote one shared file of kit cells, so a bench could read another bench's half-written
file (``unknown subckt INVx1_ASAP7_75t_R``). Each set of kit cells now has its own file, renamed into place.
