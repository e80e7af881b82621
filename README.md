# wing-tune

wing-tune is a dual-band 1.8 GHz LC voltage-controlled oscillator on SKY130 for the clock
synthesizer of a multi-rate optical-link transceiver: a differential common-gate Colpitts whose
feedback ratio is noise-matched by ngspice `.noise`, one shared differential tank with MOS
varactors in three staggered sections per half (flat, negative Kvco over 0.4 to 1.4 V) and a
one-bit MIM band bank, a tail mirror from a 100 uA reference, and a source-follower buffer into the
divider. Supply 1.62 to 1.98 V, -40 to 105 C. Its headline is phase noise at or below
-108 dBc/Hz at 1 MHz offset. The circuit is hand-written SPICE on the kit's devices; the core is
not drawn yet, and the real-number model is not written yet (signoff/pending).

## Block diagram

```
 vdd ── Rcm 20 Ohm (wt_core) ── vt ──┬── wt_ind 2.1 nH ── dp ──┐
                                     └── wt_ind 2.1 nH ── dn ──┤
   ┌───────────────────────────────────────────────────────────┴──────────┐
   │ wt_core: M1, M2 common gate (vg), C1 drain-source, C2 source-source,  │── dp, dn ──> wt_buf ──> outp, outn ──> divider
   │ 3 varactor sections per half (gate on vtune, vb1..vb3 bias),          │<── vtune (0.4 to 1.4 V)
   │ band bank dp-MIM-switch-MIM-dn (gate bandb, terminals from vbank)     │<── bandb, vbank, vb1..vb3
   └───────────┬──────────────────────────────────────────────┬──────────┘
               sp                                             sn
   ┌───────────┴──────────────────────────────────────────────┴──────────┐
   │ wt_bias: reference diode on iref, one tail per half, RC gate filter, │<── iref (100 uA), en, band
   │ vg replica, filtered vb ladder, vbank, vbuf, band inverter (bandb)   │
   └────────────────────────────────────────────────────────────────────┘
```

Files: ip/wt_core.spice, ip/wt_bias.spice, ip/wt_buf.spice, ip/wt_ind.spice (leaf cells) and
ip/wing_tune.spice (top: wiring, wire-load estimates, supply decoupling); benches/ (plain ngspice
decks, the fixture with real sources, the divider's input as the load); meas/ (Tcl measurements,
each bench's post step); tests/ (tcltest on known-answer cases in tests/cases/); signoff/ (the
configuration, the committed copy of the locked limits, the pending list); docs/ (design notes,
review table).

## Pins

| pin | meaning |
|---|---|
| vdd, vss | 1.62 to 1.98 V |
| iref | 100 uA into the pin |
| en | 1 runs the VCO; 0 leaves leakage only |
| band | 1 upper band (bank out), 0 lower band (bank in) |
| vtune | 0.4 to 1.4 V; Kvco is negative (frequency falls as vtune rises) |
| outp, outn | source-follower outputs, common mode vdd - 0.1 V - Vgs (0.64 to 1.10 V over the corners in the buffer's own runs); the divider AC-couples them |

## Results

@RESULTS@

## Set-up

The project needs `signoff`, its sign-off tool, installed on the machine (with ngspice 45 and the
SKY130 kit under $PDK_ROOT). Only the last line `SIGNOFF PASS` of `signoff run` is signed off;
`SIGNOFF OPEN` means that what failed is all on signoff/pending.

    make sim     # the main job: the whole circuit from cold, both bands, at tt (signoff sim ... main)
    make test    # the measurement scripts' tests (tclsh tests/all.tcl)

Further targets: `make signoff` (signoff run, whole, on each configuration in signoff/),
`make noise-match` (the feedback-ratio sweep), `make gneg` (conductance against amplitude),
`make drain-cap` (the tank's drain capacitance by device), `make pending`. CI (.ci/run) installs
what it uses, runs `make test` and `make signoff`, and prints signoff/pending and its own time.
