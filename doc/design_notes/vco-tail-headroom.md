# vco: the tail and pair ran out of headroom

The first core used a 100/0.5 pfet_01v8 tail and a 32/0.15 pfet_01v8 cross-coupled pair. The operating point at tt drew 0.47 uA with the tail gate 0.75 V below VDD, because pfet_01v8 has |Vt| of about 1.0 V at L of 0.35 um and above. With lvt pairs of 16/0.15 and 32/0.35 and a 300/0.5 lvt tail, the tank oscillated but the tail dropped into triode: vtop sat at 1.67 V with 1.8 V on VDD, the current stopped at 1.75 mA and the amplitude followed the supply.

We moved to a pfet_01v8 tail of 720/1, run at Vsg of about 1.33 V, where its gds/Id is 0.1 to 0.2 /V, and to wider lvt pairs (48/0.15 and 96/0.35). At ss the tail keeps about 0.3 V across it at 2.6 mA. Wider pairs (60/120) gave more headroom but raised the frequency's current sensitivity from -11 to -15 MHz/mA at tt, which goes straight into pushing, so the pair was set at 48/96.
