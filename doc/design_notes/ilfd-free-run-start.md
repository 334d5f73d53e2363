# ilfd: free-running reading depended on the previous code

In benches/ilfd.sp at tt the free-running frequency of a code depended on the code simulated before it. Code 4 read 720.5 MHz after codes 0 to 3 and 710.8 MHz when the sweep started at code 3.

Each run starts from an operating point with only q0 and q180 held, and the ring could settle in either of two static states, with different supply current. When the ring then starts, vddc moves by a few millivolts and the trim ladder follows through its decoupling with about 50 ns, which is longer than the measuring window.

The deck now holds all four ring nodes at the operating point, so every code starts from the same state and the sweep repeats exactly. The drift that remains inside the 8 to 24 ns window is about 0.5 % of the frequency.
