# Transistor loop: no operating point at ff

With the bias block's tail steering and the pump's switched sink both merged, the loop bench at ff (`signoff sim signoff/sampling_clock.toml loop --corner ff`) spent 31 CPU-minutes in its 400 ns start run without finishing. ngspice had failed dynamic gmin, true gmin and source stepping to the operating point (a singular matrix at `xdut.xvco.vtop` during source stepping) and then started the transient operating point, which never ended. tt and ss found their operating points by gmin stepping.

Scratch copies of the same start deck, all at ff:

| deck | operating point | start run |
|---|---|---|
| as in the bench | transient method, never finished | stopped after 31 CPU-minutes |
| the bias block before tail steering | source stepping | 2.5 min |
| the pump and PFD before the switched sink | source stepping | 2.5 min |
| both new, `gminsteps=50 srcsteps=50` | transient method, finished | 2.6 min, feedback period settled as in the other two |

We first set `gminsteps=50 srcsteps=50` for every corner. In the sign-off run that followed, ss then failed its stepping too and stayed in the transient method for over 6 CPU-minutes of its start run, and that run was stopped. The extra steps are now set at ff alone, where they were shown to work, and tt and ss keep the default stepping that found their operating points in the runs before.

The circuit itself was not changed, and why the two changes together defeat source stepping is not traced. The operating point with the VCO off is fragile at every corner (a singular matrix at `xdut.xvco.vtop` during source stepping), and a later change can tip another corner over. A `.nodeset` on the tail and the latching nodes of the bias and the pump is the next thing to try.
