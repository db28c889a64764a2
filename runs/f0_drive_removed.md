# f0 with the input drive against the drive removed, tt

Made by `signoff sim signoff/prescaler.toml drive --corner tt`
(prescaler/drive_shift.py), schematic. Each code runs 20 ns in one
transient after a 40 ns lead-in, with inj_en low (buffer A on every tail)
and 400 mV per phase at 2.45 GHz, then again with the inputs at 0 V.

```
# code  8  driven  701.239 MHz  quiet  707.261 MHz  -0.851 %
# code 24  driven  610.880 MHz  quiet  615.446 MHz  -0.742 %
# code 40  driven  537.487 MHz  quiet  542.112 MHz  -0.853 %
```

The drive lowers f0 by 0.74 to 0.85% at these codes. The search sees this
shift, because it runs with the drive on, and lock order adds its own
pull, which the lock trim corrects (doc/notes/tail_drive_moves_f0.md).
