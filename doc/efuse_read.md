# efuse_read: eFuse read path (not built yet)

The read path will sit beside the reference and take a copy of its current. The current drives the
fuse and a reference resistor, and a latch compares the two voltages when the read enable falls and
holds the bit. The fuse itself is a model of a kit polysilicon resistor outside the signed-off cell,
on the FUSE pin.

## Read timing

The fuse and reference voltages develop while the read enable is high, so the sensing phase belongs
to the read time.

- The read enable pulse is at most 50 ns wide in every read and margin bench, well below the 100 ns
  of the specification's read time.
- t_read_ns is measured from the rising edge of the read enable to a valid latch output, and each
  read starts from the opposite bit held in the latch.
- The intact, blown and margin benches use the same short pulse, so a path that needs a long
  sensing phase fails all of them.

## Trim and margin searches

The Rtrip bisection changes the bench's fuse resistor with `alter` inside one run and never with
`alterparam` and `reset`, so every trial of a mismatch sample sees the same die. A bench check
repeats the last trial and compares it with the first result at that setting.
