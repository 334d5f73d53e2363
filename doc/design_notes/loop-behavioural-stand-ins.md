# Behavioural stand-ins that did not run

Two faults in the behavioural blocks stopped the first closed loop before any transistor was in it.

- The divider and ILFD flip-flops had their set and reset inputs tied high. XSPICE `d_dff` set and reset are active high, so the outputs stayed undefined and `fb` sat at the bridge's undefined level. They are now tied to a pull-down.
- The VCO's phase integrator found its DC operating point with the full frequency current into a 1 Tohm leak, so the phase node started at 1.44e21 cycles and the sine lost all precision. The frequency current is now zero at time zero.

Shown by `python3 -m sampling_clock.loop --corner tt` with every block behavioural.
