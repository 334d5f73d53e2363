# Logic: the reference-lost flag in the ref domain

The first RTL gave the `ref` domain's lost flag both an asynchronous reset (from the synchronised `rst_n`) and an
asynchronous set (from the `fb` domain's watchdog). Icarus compiled it, but Yosys with `read_slang` stopped with
"multiple asynchronous loads unsupported" on that flop pair.

The set is needed. Without it the first `ref` edge after a gap would read the jump of the `fb` count as a slip and
count a failed run before the flag arrived through a plain synchroniser.

- Fix: the pair has the asynchronous set alone and no reset. It shifts in zeros on every `ref` edge, so after reset
  it is clean in the two edges that the `ref` reset synchroniser takes, and the sequencer reads it only after that.
- Check: the reset cases of the logic bench, with `ref` running and with `ref` held still, see no unknown output,
  and the sky130hd synthesis check maps the pair to set flops with no latch.
