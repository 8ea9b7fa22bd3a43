Primitive library
=================

The array cells below are the parts that the bias cell and the unit core are built from. Each is
one placement description in placements/, carries its own ptap guard ring on the one substrate
net GND, and is signed off on its own by ``signoff run signoff/primitives.toml``. Every figure on
this page comes from that run on the commit that adds this page: DRC and LVS clean, parasitics
extracted with Magic, and the values bench simulated on the extracted netlists at the typical
corner.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - stated value
     - value figure
     - area
     - wiring
   * - juro_npn_x4
     - one npn13G2, Nx = 4
     - 4 emitters
     - 0.166 %
     - 160.8 µm²
     - 3.0 fF
   * - juro_npn_x10
     - one npn13G2, Nx = 10
     - 10 emitters
     - 0.289 %
     - 275.9 µm²
     - 7.0 fF
   * - juro_mirror_npn_1x4
     - npn13G2 units BBABB, shorted dummies at both ends
     - 1:4
     - 0.642 %
     - 520.2 µm²
     - 12.6 fF
   * - juro_mirror_hvp_1x1x1
     - sg13_hv_pmos units 2/2 µm, ABCCBA, shorted dummies at both ends
     - 1:1:1
     - 0 %
     - 368.6 µm²
     - 18.1 fF
   * - juro_rppd_200
     - one rppd 2 × 1.275 µm, dummy segments tied to the ring
     - 200.25 Ω
     - 0.246 %
     - 67.1 µm²
     - 2.2 fF
   * - juro_rppd_300
     - one rppd 2 × 2.045 µm
     - 300.05 Ω
     - 0.263 %
     - 76.1 µm²
     - 3.1 fF
   * - juro_rppd_1k
     - one rppd 2 × 7.445 µm
     - 999.96 Ω
     - 0.288 %
     - 139.0 µm²
     - 9.0 fF
   * - juro_rppd_ladder
     - nine rppd 2 × 3.59 µm in series, taps T1 to T8
     - 4502.7 Ω
     - 0.277 %
     - 287.8 µm²
     - 18.6 fF
   * - juro_cmim_100f
     - one cap_cmim 8.11 × 8.11 µm
     - 99.96 fF
     - 2.06 %
     - 183.1 µm²
     - 4.2 fF
   * - juro_cmim_200f
     - two cap_cmim 8.11 × 8.11 µm
     - 199.91 fF
     - 1.88 %
     - 318.8 µm²
     - 7.2 fF

The specification's limits are 2 % for the npn scaling, 1 % for the mirror ratio, 2 % for the
rppd value and 5 % for the cap_cmim value.

Stated values
-------------

The compiler states each value from the drawn geometry and the process specification's figures,
not from the model:

- rppd: R = 260 Ω/sq × l / (w + 6 nm) + 2 × 35 Ω·µm / w per segment, in series and parallel as
  drawn;
- cap_cmim: C = 1.5 fF/µm² × w l + 40 aF/µm × 2 (w + l) per unit;
- npn arrays: the emitter count, against the same bias on one kit emitter;
- mirrors: the ratio of the pattern's letter counts, with letter A as the diode-connected input.

The values bench (benches/values.sp) prints raw currents, resistances and capacitances, and
juro.post.values turns them into figures against the stated values. The rppd arrays measure
about 0.27 % low, which is the model's own difference from the process specification's formula.
The cap_cmim arrays measure about 2 % high after extraction, from the wiring capacitance that
the extraction adds between and around the plates. The npn mirror's 0.64 % is the base current of its
five units drawn from the input, and a hand calculation from the model's beta gives 0.637 %
(tests/test_values.py).

Layout
------

Every generator draws the kit's SG13_dev PCells and adds its own straps:

- npn units abut in a row. Bases join on Metal1, emitters on Metal2, and each collector rises on a
  Metal2 stub to its letter's Metal3 strap above the row.
- MOS units have their gates contacted above the row and joined on Metal1. Sources and drains
  drop on Metal2 stubs to Metal3 straps below the row, 0.4 µm wide unless the description asks for
  wider ones (``strap``) for a row that carries a large current. A PMOS row gets one NWell over
  all its units (and thick oxide for the hv units), and an n+ well tap strip above the gate rail.
  Units taller
  than 18 µm get a second strip under their pads, joined to the first by a Metal1 column past
  the row's end, so that every point of their P+ Activ lies within the 20 µm of the kit's
  latch-up rule LU.a.
- rppd segments stand side by side and are joined end to end on Metal1. The dummy segment on each
  side is covered by a Metal1 plate and routed to the ring. Segments stand at least 0.82 µm apart,
  because each salicide block reaches 0.2 µm past its body and Sal.b wants 0.42 µm between blocks.
- cap_cmim units sit 1.2 µm apart, so that their Metal5 bottom plates touch. One TopMetal1 plate
  covers every top plate, and a Metal5 tab below the array carries the MINUS pin.
- A tap is a straight ptap strip (Activ, pSD, Cont and Metal1) with one row of contacts. It
  ties the substrate inside a cell where the ring lies more than 20 µm from some N+ Activ. Its
  Metal1 is the pin SUB, which the description wires to the ring's net. The compiler refuses a tap
  on another net and a tap over a device.

Ring check
----------

``make check-rings`` reads the GDS of every cell with a ring and holds four rules:

- the contacted ptap (Activ and pSD outside NWell) forms exactly one closed loop;
- the Metal1 over that loop is closed too;
- every device marker (emitter window, gate, PolyRes, MIM) lies inside the loop;
- every point of the loop's ptap lies within 1.0 µm of a contact on the loop, so no stretch
  of the ring runs more than 2.0 µm between contacts.

The last rule exists because a ring with a side whose contacts are missing is still one closed
loop of ptap and of Metal1, and the first three rules pass it. Such a side is tied to GND only
through the diffusion, which has far more resistance than the Metal1 it should lean on, and the
substrate along that side floats up with the collector-substrate current of the HBTs next to
it. The kit's latch-up rule LU.d1 allows 6 µm of tie beyond a contact, which would let a whole
short side go without contacts, so we hold a tighter figure. Our generator never needs more than
0.38 µm (juro_mirror_hvp_1x1x1 and juro_rppd_ladder, measured on the built cells), and the
shortest ring side we draw is 5.7 µm, so a side without contacts always fails while the rule
leaves room for a ring drawn by other means. The distance is taken in a straight line, which
equals the distance along the ring on every straight side. tests/test_ring.py holds a gap of
2.01 µm (fails), 1.99 µm (passes) and a side with its contacts cut (fails).

Latch-up check
--------------

``make check-latchup`` reads the GDS of every cell and holds the kit's latch-up rules to every
point of the Activ:

- LU.b: each point of N+ Activ outside NWell lies within 20 µm of a substrate tie (P+ Activ
  outside NWell);
- LU.a: each point of P+ Activ in NWell lies within 20 µm of an NWell tie (N+ Activ in NWell).

The kit's deck, which signoff runs, passes a whole Activ shape as soon as any part of it lies
within reach of a tie, so a long device with one end near the ring passes the deck even where its
far end is out of reach. The cascode mnd of juro_bias_dac and the follower mct of juro_bias_ref
are such devices, and each has a tap beside it. The reach is a true distance, taken to a
polygon of 256 sides inscribed in the 20 µm circle, so it errs by at most 2 nm towards failing.
tests/test_latchup.py holds a device whose far side lies 19.95 µm from the tie (passes) and
20.05 µm (fails), straight, on the diagonal and at 22.5°, where a square or an octagon of 20 µm
would still reach, a long strip tied at one end only, and a tie inside an NWell, which does not
tie the substrate.

Limits of the library
---------------------

- The mirror array places one row. Two-row patterns such as ABAB BABA pass the centroid check but
  are refused by the generator.
- The diode connection of a mirror is left to the cell that uses it.
- The ring check (``make check-rings``) runs on every description with a ring, and juro_bias,
  which straps the rings of its sub-cells, has none of its own. The latch-up check runs on every
  cell, juro_bias included.
