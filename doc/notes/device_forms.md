# Merged and finger-by-finger forms of the extracted core

`make extract` writes the core's extracted netlist in two forms, both with the wiring capacitance of Magic and the well capacitance of well_capacitance.md. In build/extracted/lna_core.merged.spice, parallel fingers are merged into multi-finger devices with ng fingers, as the schematic draws them (89 devices). build/extracted/lna_core.fingers.spice is Magic's netlist with one device a finger (816 devices). The sign-off uses the merged form. The [vars] entry `form` of signoff/cowrie_echo.toml and signoff/lna_core.toml selects the other:

    signoff sim signoff/cowrie_echo.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 2 -D form=fingers

The merged form reads about 19 % more noise at 5 MHz. Gain and distortion agree.

| Corner | Merged (nV/rtHz) | Fingers (nV/rtHz) |
|---|---|---|
| tt | 3.212 | 2.657 |
| ss_hot | 3.893 | 3.275 |
| ss_cold | 3.088 | 2.568 |
| ff_cold | 2.881 | 2.355 |

| Figure | Corner | Merged | Fingers |
|---|---|---|---|
| THD at 5 MHz (dBc) | ss_hot | -56.85 | -56.88 |
| THD at 5 MHz (dBc) | tt | -60.91 | -60.94 |
| Gain at 5 MHz (dB) | tt | 15.090 | 15.091 |
| Upper band edge (MHz) | tt | 48.47 | 48.84 |
| Output offset, nominal (mV) | tt | -0.20 | -1.79 |

The noise bench at the four corners with -j 2 took 21 s merged and 100 s in fingers.

The offset of the fingers form is a bench effect. The option rshunt=1e12 of the configurations puts 1 TOhm to ground on every node, including the inner gate node of each PSP instance. The 192 input fingers then draw 318 pA from INP through the bias resistor of the feedback network, against 3.3 pA for the merged device, which moves INP by 2.2 mV. Offsets read on the fingers form must therefore not be compared with the merged form's.

## Cause
PSP103 takes its parasitic resistances RGO, RBULKO, RWELLO, RJUNSO and RJUNDO as values of the whole device. It gives each of the NF fingers NF times the value and multiplies every conductance by NF (PSP103_module.include). The kit's cards in sg13g2_moshv_parm.lib instead scale the body resistances with the finger width: rbulko is 0.002 ng/w and rwello is 0.001 ng/w (PMOS, 0.002 ng/w for the NMOS), and rgo is a fixed 15 Ohm (PMOS) or 35 Ohm (NMOS). A device of ng fingers thus gets the body resistance and the RGO of a single finger, while the same fingers as separate devices, or as m copies, have them divided by ng. The sheet part of the gate resistance (rshg) and the junction resistances (5000 l/w) come out the same in both forms.

One input device at ss_hot (192 fingers of 10/0.5 um, 433 uA) shows the difference on its own: 2.165 nV/rtHz input-referred at 5 MHz as ng=192 and 1.711 nV/rtHz as m=192, which equals 192 separate fingers to five digits. With the card's parasitic resistances at zero, both forms read 1.706 nV/rtHz.

    * one input device at ss_hot: 192 fingers as ng=192 and as m=192
    .lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
    .temp 85
    vs s 0 dc 2.142
    vg g 0 dc 1.5 ac 1
    vd1 d1 0 dc 0.528
    vd2 d2 0 dc 0.528
    h1 out1 0 vd1 1
    h2 out2 0 vd2 1
    xng d1 g s s sg13_hv_pmos w=1920u l=0.5u ng=192 ad=376.8p as=364.8p pd=2075.36u ps=1992.96u pre_layout=0
    xm d2 g s s sg13_hv_pmos w=10u l=0.5u ad=1.9p as=1.9p pd=10.38u ps=10.38u pre_layout=0 m=192
    .control
    noise v(out1) vg lin 2 5e6 6e6
    print noise1.inoise_spectrum
    noise v(out2) vg lin 2 5e6 6e6
    print noise3.inoise_spectrum
    .endc
    .end

PDK_ROOT must be written out, because ngspice does not expand it. On the whole macro at ss_hot, a copy of the kit's cards with rbulko and rwello divided by ng brings the merged netlist from 3.893 to 3.395 nV/rtHz. Dividing rgo by ng as well gives 3.275 nV/rtHz, the fingers' figure. The body resistances thus carry about four fifths of the difference and RGO the rest.

## Decision
The sign-off uses the merged form, for these reasons:
- It describes every device as the schematic does, with the kit's cards used as they are written for a device of ng fingers. A difference between schematic and extracted runs then comes from wiring and wells alone.
- Of the two forms it reads the higher noise, and it meets the 5.0 nV/rtHz limit and the 4.0 nV/rtHz stretch goal at every corner.
- It runs near the schematic's speed, while the fingers form is about five times slower, which CI's time does not allow.
- Each multi-finger device draws its mismatch once for its whole area, as in the schematic. Copies made with m share one draw and are used in neither form. The fingers form draws once a finger, which is also correct but slow.

The fingers form gives the lower noise figure, which is reported beside the signed-off one.
