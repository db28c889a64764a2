# Bank sweep with the code settling doubled

Every code of the bank sweep settles for two reference cycles (20.8 ns)
before its 10 ns window. The sweep was run once more with four cycles
(41.6 ns), from two copies of the working tree taken at the same moment,
one of them with runs/bank_settle_doubled.patch applied:

    signoff sim signoff/prescaler.toml bank --corner tt --out /tmp/dm/fin_tt
    signoff sim signoff/prescaler.toml bank --corner tt --out /tmp/dm/fin_tt_twice

The table below compares the two runs (schematic, tt, 34 fixed units).

| Settling | Largest step | Span | CPU |
|---|---|---|---|
| 2 reference cycles | 1.0190% | 1.6501 | 10 min 36 s |
| 4 reference cycles | 1.0215% | 1.6499 | 15 min 18 s |

No step moved by more than 0.025% (step 54 to 55), the steps moved by
0.0095% rms, and no code's frequency by more than 0.02%.

An earlier pair with a 100 ns lead-in before code 0 moved the first two
steps by 0.052% and 0.041%. The replica loop was still moving vbp by
about 5 mV in the first 500 ns with the ring running, so the longer sweep
measured its first codes at a different bias. The bank sweep now starts
its first code after 500 ns.
