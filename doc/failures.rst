Design failures
===============

Each entry gives what was seen, its cause and the fix.

res_xhigh_po without temperature coefficient or noise
-----------------------------------------------------
A 10 MOhm res_xhigh_po read the same value at 27 C and at 70 C, and a divider made of it showed only
the noise of its partner in ``.noise``. The kit's body resistor depends on its own voltage, so ngspice
evaluates it as a behavioural element, which drops ``tc1`` and ``tc2`` of its model and makes no
noise. A later ``.param`` or ``.subckt`` of the same name is ignored, and ``alterparam`` can't reach the
kit's sheet-resistance parameter.

Fix: ``scripts/sim_netlist.py`` writes the simulated copy of each cell in ``build/sim``. It scales
every body length by ``xhigh_tcf``, which ``benches/xhigh_tc.spice`` computes from the run's
temperature and the corner's sheet resistance before any analysis, and it adds a floating noise
current of a plain resistor of the same value. The schematics in ``cells/`` are left as drawn.
