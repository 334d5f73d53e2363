# pump: the spur at tt does not settle within the bench's window

After the bias, ILFD and PFD changes were merged, `signoff sim signoff/sampling_clock.toml pump --corner tt,ss,ff` gave -52.4 dBc at ss and -51.2 dBc at ff, but no figure at tt. There the spur moved 2.23 dB between the last two 4-cycle windows of the 12-cycle ripple run, against the 2 dB that the bench takes as settled, and `vctrl` drifted 0.23 mV a cycle.

A run with 16 ripple cycles read 2.53 dB and 0.32 mV a cycle, so the drift is not the start of the run dying away. The cause is not traced. The bench keeps 12 cycles and its 2 dB test, and the spur row stays open at tt.
