# HBM tester network of the Fidrail benches

`hbm_network.yaml` is the only place the benches read the stress network from. This note says
where its values come from and how it was checked.

## Source

Rivière, thesis (ESD protection of deep-submicron CMOS circuits, Université Montpellier II, 2008),
ch. I.1.2.1: the HBM body model is C = 100 pF discharged through R = 1.5 kΩ; the tester adds the
parasitics of its transmission line — series inductance L and line capacitance C_S — and the
test-board capacitance C_T (Fig. I.3, Tab. I.1). Tab. II.2 gives three variants that combine the
spread of L and C_S:

| variant | C | R | L | C_S | C_T |
|---|---|---|---|---|---|
| typical (Typique) | 100 pF | 1.5 kΩ | 7.5 µH | 1 pF | 10 pF |
| slow (Lent) | 100 pF | 1.5 kΩ | 9.5 µH | 100 fF | 10 pF |
| fast (Rapide) | 100 pF | 1.5 kΩ | 5.5 µH | 2 pF | 10 pF |

Tab. III.1 uses *slow* to check that the clamp detects the event and *fast* to get its
on-resistance at high current. Fidrail's pulse bench runs the variants listed in `bench_variants`.

Fidrail's variants (`hbm_network.yaml`): typical as the thesis; slow and fast in the thesis's
direction, with the one element that took each outside the JS-001 window pulled in (next section):

| variant | L | C_S | C_T | changed from the thesis |
|---|---|---|---|---|
| typical | 7.5 µH | 1 pF | 10 pF | — |
| slow | **8.5 µH** | 100 fF | 10 pF | L 9.5 → 8.5 µH (rise 10.37 → 9.41 ns) |
| fast | 5.5 µH | **1.5 pF** | 10 pF | C_S 2 → 1.5 pF (decay 128.5 → 135.8 ns) |

## Topology

Fig. I.3 itself is not in the text; the thesis describes L and C_S as the inductance and the
capacitance *of the tester's transmission line*, i.e. a series L and a shunt C. So:

```
 C (precharged) --relay-- n1 --R-- n2 --L-- pin --DUT-- gnd
                                   |         |
                                  C_S       C_T
                                   |         |
                                  gnd       gnd
```

C_S sits at the source end of the line (at the DUT end it would sit in parallel with C_T and do
nothing into a short). Eq. II.2C–D, the two-pole solution
`I(t) = V·C·ω0²/√(a²−ω0²) · e^(−a·t) · sinh(t·√(a²−ω0²))`, `a = R/2L`, is the R-L-C discharge without
C_S and C_T; it only makes sense with ω0 = 1/√(L·C) using the 100 pF C (with C_S = 1 pF, ω0 > a and
the root is imaginary), so the C_S of eq. II.2D's ω0 = 1/√(L·C_S) is read as a typo for C. It
serves as a cross-check of the simulation:

| L | two-pole closed form: peak / rise / decay (2 kV) |
|---|---|
| 7.5 µH | 1.221 A / 8.64 ns / 150.1 ns |
| 9.5 µH | 1.202 A / 10.57 ns / 150.1 ns |
| 5.5 µH | 1.242 A / 6.59 ns / 150.0 ns |

The relay is an ideal switch (10 mΩ on, 1e18 Ω off so the precharge does not leak onto the
unpowered DUT before the zap) driven by a PWL source: it closes at 1 ns in 0.1 ns.
Integration: `.options method=trap xmu=0.45` (gear hung at the relay edge, plain trap rings on L).

## Check against JS-001 (0 Ω load, 2 kV)

ANSI/ESDA/JEDEC JS-001 limits the current into a short at 2 kV to: rise (10 %→90 %) 2–10 ns,
decay (peak→36.8 %) 130–170 ns, peak 1.20–1.48 A. ngspice 45, `python3 -m fidrail.simulation.network`.

The thesis's values first:

| variant (thesis) | peak | rise | decay | JS-001 |
|---|---|---|---|---|
| typical | 1.273 A | 7.42 ns | 146.9 ns | within |
| slow, L 9.5 µH, C_S 100 fF | 1.205 A | **10.37 ns** | 150.0 ns | out: rise > 10 ns |
| fast, L 5.5 µH, C_S 2 pF | 1.457 A | 6.86 ns | **128.5 ns** | out: decay < 130 ns |

A tester outside the waveform window is not a JS-001 tester, so a verdict taken on it would not be
an HBM verdict. The variants keep their role (slow: the slowest edge the detector must catch;
fast: the fastest edge and sharpest current) with the crossing element pulled in until the limit
it broke has at least 4 % margin. Slow: the rise grows with L (the line's L/R time constant);
L = 9.0 / 8.8 / 8.5 µH gives 9.89 / 9.70 / 9.41 ns. Fast: the decay is shortened by the spike that
C_S dumps into the short (a higher peak, then the same RC tail reached sooner);
C_S = 1.6 / 1.5 / 1.4 pF gives 134.3 / 135.8 / 137.5 ns. Chosen: L 8.5 µH, C_S 1.5 pF.

| variant (Fidrail) | peak | rise | decay | JS-001 |
|---|---|---|---|---|
| typical | 1.273 A | 7.42 ns | 146.9 ns | within |
| slow | 1.214 A | 9.41 ns | 149.9 ns | within |
| fast | 1.394 A | 6.24 ns | 135.8 ns | within |

`tests/test_hbm_network.py` re-simulates every variant and fails if one leaves the window or moves
more than 1 % from the figures committed in the yaml.

## How benches use it

- The pulse bench (check 1) precharges C so that the variant's short-circuit peak equals the class's
  stress current `i_stress` (1.33 A = 2 kV / 1.5 kΩ): `V = 2 kV · i_stress / peak(2 kV)`, using the
  `short_2kV` figures above (typical 2.09 kV, slow 2.19 kV, fast 1.91 kV).
- The DUT pin drives the clamp's rail; the class's ground rail is the tester ground.
