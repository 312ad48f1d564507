# napquad datasheet

napquad delivers two 200 mV peak sines at about 50 kHz, VO2 leading VO1 by 90°, from a 1.7 to 1.9 V supply at 0 to 70 °C. It is meant to drive the excitation and demodulation paths of a bioimpedance front end. It needs a 1 µA reference current, a common mode (VCM) from VDD/2 to 1.0 V and an amplitude reference VREF, whose difference from VCM sets the peak amplitude. Every offset and ratio figure in this datasheet is without trim, because napquad has no trim yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | 0 V |
| EN | input | high runs the oscillator once VDD has passed the power-on threshold, and may be tied to VDD; low turns every block off and pulls VO1 and VO2 to VSS |
| IREF | input | 1 µA sunk into the bias block's diode-connected NFET |
| VCM | input | common mode of both outputs' swing, VDD/2 to 1.0 V, steady or made from VDD |
| VREF | input | amplitude reference, the peak amplitude of VO1 is VREF − VCM |
| VO1 | output | sine, node 1 through a super source follower, DC about 0.59 V at tt |
| VO2 | output | sine leading VO1 by 90°, node 2 through a matched follower |

## Operating conditions

The figures below hold under these conditions, which are those of every bench (`benches/harness.spice`).

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | °C |
| IREF, from a source of at least 100 MΩ | | 1.0 | | µA |
| VCM, through 1 kΩ with 100 pF at the pin | VDD/2 | 1.0 | 1.0 | V |
| VREF − VCM, through 10 kΩ | 150 | 200 | 250 | mV |
| Load on VO1 and on VO2, any resistor returned to VSS | 10 pF alone | 10 pF in parallel with 100 kΩ to VSS | | |
| EN edge, through 1 kΩ | | 10 | | ns |
| A steady VCM present before VDD reaches | 1.5 | | | V |

The range of VREF − VCM is the one that the model's amplitude-loop sweep covers (see Model). The locked rows are judged at 200 mV only, with VCM at 1.0 V and the specification's load. The benches also cover VCM at VDD/2 made from the supply (VDD through a 2 kΩ/2 kΩ divider, 100 pF at the pin, VREF 0.2 V above it through 10 kΩ, `benches/harness_midrail.spice`) and 10 pF alone on each output, the load of a high-impedance input (`benches/harness_capload.spice`). A VCM from 0.85 to 0.95 V then follows from the supply range. A steady VCM between 0.85 and 1.0 V lies between the two benched cases but was not run on its own.

## Operation

The oscillator is two integrators in a loop. OTA 1 drives node 1 with +Gm1·v2 and OTA 2 drives node 2 with −Gm2·v1, each into a 10 pF MIM capacitor, so

    f0 = sqrt(Gm1·Gm2 / (C1·C2)) / 2π

and each Gm is set by its degeneration resistor Rs, as Gm = (2/Rs)·x/(1 + x) with x = gm·Rs/2 of the input pair (about 3 here). The resistor R loads node 1 and gm3 cancels it. Oscillation holds at gm3·R = 1, and gm3 does not enter f0, so the amplitude loop trims gm3's tail and leaves the frequency alone.

While EN is low, a long-channel switch holds node 2 at VREF, a second one holds node 1 at VCM, the detector is reset and the bias block, the detector and the AGC are off. EN may rise after VDD or be tied to it. A supply-good hold (`cells/poweron.spice`) raises the internal enable ENI once EN is high and VDD has passed its threshold. ENI turns on the bias block and the followers' bias. About 110 to 140 µs later the hold raises REL, which opens both switches, starts the OTAs and gm3 at the AGC's preset, releases the detector and starts the AGC's own 40 µs timer for the preset. The delay lets the AGC's reference charge its 20 pF zero capacitor, which is empty after every enable. The loop therefore starts from the target amplitude without needing noise to start, whichever way it was powered.

The preset only has to hold the amplitude where the park put it. Its tail current comes from a beta-multiplier reference whose resistor is five of R's own poly units, so the current is UT over R's poly and follows G1 = 1/R over the passives and the temperature. gm3·R at the preset is 1.177 at tt, 1.167 at ss_cold and 1.201 at ff_hot (`agc_range` bench in the sign-off run named in Characteristics), just above the 1 that the oscillation needs to build. The largest whole-cycle amplitude of VO1 after the release is then 1.1 % (tt), 0.1 % (ss_cold) and 9.4 % (ff_hot) above the final one, and the amplitude is settled within 5 % 0.159, 0.225 and 0.387 ms after EN. ff_hot has the least margin, because its preset is the highest of the three. Before this preset every start overshot by about a third. When the followers start, just after EN, both outputs rise from VSS and overshoot their resting level before they settle to it. The detector is held until REL, so that step does not reach the amplitude loop, but a circuit that reads VO1 or VO2 during the first microseconds will see it.

| Power-on hold | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| VDD at which ENI rises, slow ramp, VCM at 1.0 V | 1.571 | 1.572 | 1.571 | V |
| VDD at which ENI falls again, VCM at 1.0 V | 1.533 | 1.533 | 1.531 | V |
| VDD at which ENI rises, VCM = VDD/2 (the hold's own level) | 1.375 | 1.437 | 1.326 | V |
| ENI to REL, VCM at 1.0 V | 123 | 138 | 109 | µs |
| ENI to REL, VCM = VDD/2 | 113 | 132 | 95 | µs |
| Hold current, EN high | 0.61 | | | µA |
| Hold current, EN low | 0.06 | 0.04 | 2.5 | nA |

| Start, EN tied to VDD, from VDD at 95 % | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Settling, 20 µs ramp, VCM at 1.0 V | 0.158 | 0.248 | 0.384 | ms |
| Largest cycle over final amplitude, 20 µs ramp, VCM at 1.0 V | 1.5 | 0.1 | 8.9 | % |
| Settling, 1 ms ramp, VCM at 1.0 V | 0.101 | | | ms |
| Settling, 20 µs ramp, VCM = VDD/2 | 0.179 | 0.248 | 0.384 | ms |
| Largest cycle over final amplitude, 20 µs ramp, VCM = VDD/2 | 1.0 | 1.2 | 8.4 | % |
| Settling, 1 ms ramp, VCM = VDD/2 | 0.426 | | | ms |
| Amplitude, every case above | 200.5 | 201.7 | 198.6 | mV |

The hold opens on two conditions. The first compares a tap of a resistor divider with VCM, so with a steady VCM at 1.0 V the threshold is VCM times 11/7 rising and 11.5/7.5 falling, a resistor ratio that hardly moves over the corners. Without the hold the oscillator meets its rows at 1.55 V at tt and ss_cold, and with it at 1.6 V, just above the threshold. The second is a level of the hold's own, made of device thresholds (a PFET and an NFET diode in series) against another tap of the same divider. It sits at 1.33 to 1.44 V and only matters when VCM follows the supply: with VCM = VDD/2 the comparison is true at any supply, and the level alone keeps ENI low until VDD is high enough for the blocks. Once ENI rises, the release timer counts from a full reset, so REL lags ENI by the full delay whatever VDD was at that moment. With VCM made from VDD the core's park switch conducts little, because VREF is then near 1.05 V, so two lvt switches on REL beside the core's own keep node 2 at VREF and node 1 at VCM until the release.

EN may therefore be tied to VDD with either kind of VCM. With a 20 µs supply ramp the outputs are regulated within 0.39 ms of VDD reaching 95 % at every corner, with either kind of VCM. Slower ramps take longer when VCM is made from the supply: 0.426 ms at tt with a 1 ms ramp (start table above). No ramp slower than 1 ms is benched. The figures come from the sign-off run named in Characteristics, with the core extracted and the hold as its schematic.

With EN low every block is off and both outputs are pulled to VSS, so the loads draw nothing. The standby current from VDD is 0.335 nA at tt, 0.243 nA at ss_cold and 8.61 nA at ff_hot, loads included (Characteristics). The standby bench feeds IREF from a supply of its own, so these figures do not hold the reference's current, which the bias block sinks to VSS while EN is low.

### Output buffer

Each output is a super source follower with a class-AB sink. An LVT NFET follower in an isolated p-well carries a constant 2.5 µA from a PFET source, and a PFET output device driven from the follower's drain (node X) supplies the load, so the load's current swing does not move the follower's Vgs. The sink (3.4 µA) takes its DC gate bias from a 250 nA diode of its own through 0.8 MΩ of poly and follows X through 3.6 pF of MIM, so it falls as the output PFET rises and the two share the load's current. Neither device cuts off into 10 pF alone, where the least current of either over a cycle at 100 kHz is 0.54 to 0.79 µA. X is compensated by 28 kΩ in series with 13 pF of MOS capacitance to VDD, with 0.7 pF from the far side of the resistor to the output, and the output PFET has 2 kΩ in its source, so a 20 mV step into 10 pF ∥ 100 kΩ overshoots 4.8 to 8.0 %. The follower's gain is 0.986 to 0.987 and it draws 9.94 µA at tt with the specification's load. Its output is settled 0.8 to 2.3 µs after its enable, which is why REL waits for it. The output PFET sources the current of a resistive load returned to VSS, as on every bench. A resistive load returned above the outputs' DC level (to VCM, for example) must be sunk by the followers instead, which cannot do it, and the THD row then fails.

| Follower THD at 200 mV | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| 50 kHz, 10 pF ∥ 100 kΩ | 0.004 | 0.015 | 0.012 | % |
| 100 kHz, 10 pF ∥ 100 kΩ | 0.023 | 0.043 | 0.015 | % |
| 50 kHz, 10 pF alone | 0.014 | 0.016 | 0.018 | % |
| 100 kHz, 10 pF alone | 0.029 | 0.029 | 0.044 | % |

The benches cover these two loads and no others. The figures are from the `follower` bench in the sign-off run named in Characteristics.

### Distortion and supply rejection

Both outputs are measured. With the specification's load VO1's THD is 0.106 to 0.126 % and VO2's 0.088 to 0.121 % over the sign-off corners, and with 10 pF alone on each output (`osc_capload` bench) 0.107 to 0.132 % and 0.091 to 0.129 %, with a phase error of 0.021 to 0.054°. What is left is mostly node 1's third harmonic from the OTAs' compression (−57 dBc at tt on the `node1` bench), because the follower's own distortion is under 0.05 % with either load and node 1's second harmonic is below −65 dBc. At the cold, low-passive crossings the THD rises to 0.15 to 0.19 % (`make crossings` at commit e56f837).

A 20 mV, 1 kHz ripple on VDD, applied once the amplitude has settled (`supply` bench), modulates VO1's amplitude by 0.18 to 0.34 % and its frequency by 5.2 to 5.9 Hz peak (sign-off run named in Characteristics). The AGC's reference is mirrored from the bias block, so it does not follow the supply.

![VO1 and VO2 after EN rises, tt](plots/startup.png)

![VO1 and VO2 in steady state, tt](plots/waveforms.png)

![Spectrum of VO1, tt](plots/spectrum.png)

The plots come from the `osc` bench at tt on the extracted core, run by `make plots`. The spectrum is that of a 0.5 ms record (23 whole cycles), so its floor is set by the record, not by the circuit. The model's spectra over 200 cycles and more are in the model records (see Model). Each plot's run is named in `doc/plots/README.md`.

## Characteristics

Each row below is a row of the sign-off configurations, with the least, typical (tt) and greatest value over the three sign-off corners: tt (1.8 V, 27 °C, typical passives), ss_cold (1.7 V, 0 °C, high passives) and ff_hot (1.9 V, 70 °C, low passives). "extracted core" means the whole circuit with the core as Magic extracts it (capacitance only) and the power-on hold, detector, AGC and bias as transistor schematics; "schematic" means a block bench on the block's schematic with junction areas and estimated wire loads; "extracted" means the core alone, extracted; "model against extracted core" compares the Verilog-A model with the extracted core.

<!-- characteristics: begin -->
<!-- Generated by `make datasheet` (scripts/datasheet.py) from `signoff run` of every configuration, commit e56f837 plus uncommitted changes, 2026-12-25; edit the generator, not this table. -->

| Parameter | Limit | Min | Typ | Max | Unit | Source and conditions |
|---|---|---|---|---|---|---|
| Quadrature phase error, VO1 against VO2, extracted core | ≤ 1 | 0.01627 | 0.01627 | 0.04969 | deg | extracted core, tt, ss_cold, ff_hot |
| Amplitude ratio VO1/VO2, mean and 3 sigma of mismatch, no trim | -0.3 to 0.3 | -0.1292 |  | 0.05612 | dB | extracted core, 3sigma of 30 samples at tt |
| Oscillation frequency before trim | 37.5 to 62.5 | 41.07 | 48.64 | 58.09 | kHz | extracted core, tt, ss_cold, ff_hot |
| THD of VO1 in steady state | ≤ 1 | 0.1061 | 0.1061 | 0.1261 | % | extracted core, tt, ss_cold, ff_hot |
| Regulated amplitude of VO1, peak | 160 to 240 | 198.6 | 200.5 | 201.7 | mV | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 5% after enable | ≤ 1 | 0.1595 | 0.1595 | 0.3871 | ms | extracted core, tt, ss_cold, ff_hot |
| Supply current from VDD, loads included | ≤ 60 |  | 35.51 |  | uA | extracted core, tt |
| Regulated quadrature cycles in the last 0.5 ms, typical corner | ≥ 15 |  | 23 |  |  | extracted core, tt |
| Regulated quadrature cycles in the last 0.5 ms | ≥ 15 | 19 | 23 | 28 |  | extracted core, tt, ss_cold, ff_hot |
| Amplitude overshoot after a 20 mV step of VREF | ≤ 10 | 0.5902 | 0.6187 | 0.6741 | % | extracted core, tt, ss_cold, ff_hot |
| Verilog-A model against transistors, oscillation frequency | ≤ 3 | 0.3446 | 0.3624 | 0.3697 | % | model against extracted core, tt, ss_cold, ff_hot |
| Quadrature phase error, extracted core, typical corner (stretch) | ≤ 0.3 |  | 0.01627 |  | deg | extracted core, tt |
| Largest whole-cycle amplitude of VO1 after the release over the final amplitude | ≤ 10 | 0.0855 | 1.143 | 9.37 | % | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 5 % after EN, the design's target | ≤ 0.4 | 0.1595 | 0.1595 | 0.3871 | ms | extracted core, tt, ss_cold, ff_hot |
| Gm2 against Gm1 on the extracted core, both biased by the bias block | -1 to 1 | -0.02412 | -0.0106 | 0.004305 | % | extracted core, tt, ss_cold, ff_hot |
| Amplitude modulation of VO1 by 20 mV at 1 kHz on VDD | ≤ 0.5 | 0.1764 | 0.2269 | 0.3405 | % | extracted core, tt, ss_cold, ff_hot |
| THD of VO2 in steady state | ≤ 1 | 0.08756 | 0.09432 | 0.1207 | % | extracted core, tt, ss_cold, ff_hot |
| THD of VO1, the design's target | ≤ 0.15 | 0.1061 | 0.1061 | 0.1261 | % | extracted core, tt, ss_cold, ff_hot |
| THD of VO2, the design's target | ≤ 0.15 | 0.08756 | 0.09432 | 0.1207 | % | extracted core, tt, ss_cold, ff_hot |
| THD of VO1 in steady state with 10 pF alone on each output | ≤ 0.15 | 0.1069 | 0.1091 | 0.1324 | % | extracted core, tt, ss_cold, ff_hot |
| THD of VO2 in steady state with 10 pF alone on each output | ≤ 0.15 | 0.09136 | 0.1013 | 0.129 | % | extracted core, tt, ss_cold, ff_hot |
| Quadrature phase error with 10 pF alone on each output | ≤ 1 | 0.02141 | 0.02141 | 0.05351 | deg | extracted core, tt, ss_cold, ff_hot |
| Quadrature phase error in each mismatch sample | ≤ 1 | 4.42e-04 |  | 0.1805 | deg | extracted core, every one of 30 samples at tt |
| Regulated amplitude of VO1 in each mismatch sample | 160 to 240 | 184.2 |  | 215.8 | mV | extracted core, every one of 30 samples at tt |
| OTA transconductance at 50 kHz | 2.5 to 3.9 | 3.086 | 3.268 | 3.47 | uS | schematic, tt, ss_cold, ff_hot |
| OTA excess phase at 50 kHz, from N to Z as OTA2 is driven | ≤ 0.12 | 0.05366 | 0.0718 | 0.09077 | deg | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM | ≥ 100 | 566.5 | 605.3 | 632.1 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM - 0.25 V | ≥ 100 | 618.7 | 674.2 | 730 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM + 0.25 V | ≥ 100 | 278.3 | 424.3 | 449.9 | MOhm | schematic, tt, ss_cold, ff_hot |
| OTA output resistance at Z = VCM + 0.25 V, 1.7 V and 70 C at each corner's process and passives | ≥ 100 | 148.5 | 162.8 | 172.6 | MOhm | schematic, tt, ss_cold, ff_hot, vdd = 1.7, temp = 70 |
| OTA output current at balance, Z at VCM | -20 to 20 | -8.76 | -3.715 | -1.46 | nA | schematic, tt, ss_cold, ff_hot |
| OTA supply current | ≤ 5 |  | 4.503 |  | uA | schematic, tt |
| OTA Gm mismatch, one instance (1 % between two) | ≤ 0.0071 | 0.004094 |  | 0.004094 |  | schematic, sigma/mean of 30 samples at tt |
| Follower gain into 10 pF and 100 kOhm | ≥ 0.95 | 0.9857 | 0.9866 | 0.9869 |  | schematic, tt, ss_cold, ff_hot |
| Follower HD2 at 200 mV, 50 kHz | ≤ 0.3 | 0.003343 | 0.003343 | 0.01418 | % | schematic, tt, ss_cold, ff_hot |
| Follower supply current, load included | ≤ 10 |  | 9.942 |  | uA | schematic, tt |
| Follower gain at IN = VCM - 0.25 V and VCM + 0.25 V, the headroom at the ends of the swing | ≥ 0.95 | 0.9816 | 0.986 | 0.9861 |  | schematic, tt, ss_cold, ff_hot |
| Follower THD at 200 mV, 50 kHz, into 10 pF and 100 kOhm | ≤ 0.05 | 0.003803 | 0.003803 | 0.01495 | % | schematic, tt, ss_cold, ff_hot |
| Overshoot of a 20 mV input step with a 10 ns edge at VCM and VCM +- 0.25 V, relative to the step | ≤ 10 | 4.77 | 6.502 | 7.99 | % | schematic, tt, ss_cold, ff_hot |
| OUT with EN low, pulled to VSS (1 mV is 0.5 % of the 200 mV amplitude) | ≤ 1 | 4.98e-05 | 1.01e-04 | 0.007586 | mV | schematic, tt, ss_cold, ff_hot |
| Supply current with EN low, so that two followers take at most a tenth of the 1 uA standby limit | ≤ 50 | 0.01396 | 0.03141 | 2.3 | nA | schematic, tt, ss_cold, ff_hot |
| OUT within 5 mV of its level after EN rises, the least delay of the enable hold that releases the integrators | ≤ 5 | 0.7807 | 1.897 | 2.309 | us | schematic, tt, ss_cold, ff_hot |
| Follower THD at 200 mV, 50 kHz, into 10 pF alone | ≤ 0.05 | 0.01428 | 0.01428 | 0.0185 | % | schematic, tt, ss_cold, ff_hot |
| Follower THD at 200 mV, 100 kHz, into 10 pF alone | ≤ 0.05 | 0.02873 | 0.02934 | 0.04354 | % | schematic, tt, ss_cold, ff_hot |
| Follower THD at 200 mV, 100 kHz, into 10 pF and 100 kOhm | ≤ 0.05 | 0.01531 | 0.02296 | 0.04295 | % | schematic, tt, ss_cold, ff_hot |
| Least current of either output device (MO or the sink) over a cycle at 200 mV and 100 kHz into 10 pF alone. The class-AB output shares the load's 1.26 uA peak between the two, so neither needs a standing current above the peak, but neither may cut off; 0.2 uA keeps MO's transconductance within a factor of three of its idle value | ≥ 0.2 | 0.5367 | 0.6221 | 0.791 | uA | schematic, tt, ss_cold, ff_hot |
| gm3 times R at the top of the ITAIL range | ≥ 2 | 2.359 | 2.908 | 3.38 |  | schematic, tt, ss_cold, ff_hot |
| Third harmonic of the gm3 current at 26 mV on the tap | ≤ 1.5 | 0.6695 | 0.8416 | 0.9771 | % | schematic, tt, ss_cold, ff_hot |
| gm3 output conductance at node 1 | ≤ 20 | 14.75 | 14.75 | 15.07 | nS | schematic, tt, ss_cold, ff_hot |
| Detector error against a 200 mV, 50 kHz sine | -10 to 10 | -0.4344 | 0.4173 | 1.117 | mV | schematic, tt, ss_cold, ff_hot |
| Detector output overshoot for a 2 mV step of VO1's amplitude, read once a cycle | ≤ 10 | 0.3225 | 0.489 | 0.6357 | % | schematic, tt, ss_cold, ff_hot |
| Replica output overshoot for a 2 mV step of VREF | ≤ 10 | 2.528 | 3.657 | 4.766 | % | schematic, tt, ss_cold, ff_hot |
| Detector supply current | ≤ 4 |  | 1.369 |  | uA | schematic, tt |
| Amplitude settled again within 1 ms after EN is low for 50 us | ≤ 1 | 0.198 | 0.198 | 0.4195 | ms | extracted core, tt, ss_cold, ff_hot |
| Supply current with EN low, the output loads included, the IREF source excluded | ≤ 1 | 2.43e-04 | 3.35e-04 | 0.008611 | uA | extracted core, tt, ss_cold, ff_hot |
| gm3 R with the tail that the AGC holds from its EN until its release timer, so the oscillation builds but hardly grows | 1.05 to 1.3 | 1.167 | 1.177 | 1.201 |  | schematic, tt, ss_cold, ff_hot |
| Top clamp of the gm3 tail, at least 2 G1 with the gm3 bench | ≥ 300 | 391.9 | 414.6 | 422.9 | nA | schematic, tt, ss_cold, ff_hot |
| Bottom clamp of the gm3 tail, well below the crossing gm3 R = 1 | ≤ 50 | 12.02 | 15.28 | 18.53 | nA | schematic, tt, ss_cold, ff_hot |
| AGC supply current, bias input included | ≤ 2 |  | 1.495 |  | uA | schematic, tt |
| AGC transistors around a behavioural envelope, overshoot for a 20 mV step | ≤ 10 | 0.1463 | 2.446 | 5.06 | % | schematic, tt, ss_cold, ff_hot |
| Bias block supply current, IREF excluded | ≤ 4 |  | 3.278 |  | uA | schematic, tt |
| Lowest bias output, 250 nA nominal | ≥ 225 | 251.2 | 251.7 | 252.3 | nA | schematic, tt, ss_cold, ff_hot |
| Highest bias output, 250 nA nominal | ≤ 275 | 252.5 | 253.1 | 253.8 | nA | schematic, tt, ss_cold, ff_hot |
| Largest bias output with EN low | ≤ 1 | 0.001567 | 0.002133 | 0.03365 | nA | schematic, tt, ss_cold, ff_hot |
| Bias outputs within 2 % of final after the EN edge | ≤ 10 | 1.696 | 1.729 | 1.832 | us | schematic, tt, ss_cold, ff_hot |
| Amplitude settled within 1 ms of VDD at 95 %, 20 us supply ramp, EN tied to VDD | ≤ 1 | 0.1583 | 0.1583 | 0.3838 | ms | extracted core, tt, ss_cold, ff_hot |
| Regulated amplitude of VO1 after a 20 us supply ramp, EN tied to VDD | 160 to 240 | 198.6 | 200.5 | 201.7 | mV | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 1 ms of VDD at 95 %, 1 ms supply ramp | ≤ 1 |  | 0.1008 |  | ms | extracted core, tt ramp=1m, ramp = 1m |
| Regulated amplitude of VO1 after a 1 ms supply ramp | 160 to 240 |  | 200.5 |  | mV | extracted core, tt ramp=1m, ramp = 1m |
| Largest whole-cycle amplitude of VO1 after a 20 us supply ramp over the final amplitude, EN tied to VDD | ≤ 10 | 0.1153 | 1.476 | 8.899 | % | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 0.4 ms of VDD at 95 %, 20 us supply ramp, the design's target | ≤ 0.4 | 0.1583 | 0.1583 | 0.3838 | ms | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 1 ms of VDD at 95 %, 20 us supply ramp, EN tied to VDD, VCM at half the supply from a divider | ≤ 1 | 0.1786 | 0.1786 | 0.3837 | ms | extracted core, tt, ss_cold, ff_hot |
| Regulated amplitude of VO1 after a 20 us supply ramp, EN tied to VDD, VCM at half the supply | 160 to 240 | 198.6 | 200.5 | 201.7 | mV | extracted core, tt, ss_cold, ff_hot |
| Amplitude settled within 1 ms of VDD at 95 %, 1 ms supply ramp, VCM at half the supply | ≤ 1 |  | 0.4259 |  | ms | extracted core, tt ramp=1m, ramp = 1m |
| Regulated amplitude of VO1 after a 1 ms supply ramp, VCM at half the supply | 160 to 240 |  | 200.5 |  | mV | extracted core, tt ramp=1m, ramp = 1m |
| Largest whole-cycle amplitude of VO1 after a 20 us supply ramp over the final amplitude, EN tied to VDD, VCM at half the supply | ≤ 10 | 1.034 | 1.034 | 8.361 | % | extracted core, tt, ss_cold, ff_hot |
| Supply current with EN low and the outputs unloaded, so it holds what the hold, bias, detector and AGC still draw | ≤ 1 | 2.43e-04 | 3.35e-04 | 0.008611 | uA | extracted core, tt, ss_cold, ff_hot |
| Supply at which the internal enable rises on a slow ramp, below the 1.7 V minimum and not below 1.55 V, where osc meets its rows at tt and ss_cold | 1.55 to 1.65 | 1.571 | 1.571 | 1.572 | V | schematic, tt, ss_cold, ff_hot |
| Supply at which the internal enable falls again, so a supply that sags below 1.5 V restarts the IP from the parked state | ≥ 1.5 | 1.531 | 1.533 | 1.533 | V | schematic, tt, ss_cold, ff_hot |
| Hysteresis of the hold, larger than the 20 mV supply ripple that the IP is run with, so a ramp through the threshold releases once | ≥ 20 | 38.74 | 38.9 | 39.38 | mV | schematic, tt, ss_cold, ff_hot |
| Internal enable to REL; at least the time the AGC's reference needs to charge its zero capacitor (the followers need a few us), at most a fifth of the settling budget | 80 to 200 | 108.6 | 123.2 | 137.8 | us | schematic, tt, ss_cold, ff_hot |
| Supply current of the hold with EN high, after release | ≤ 1 |  | 0.6053 |  | uA | schematic, tt |
| Supply current of the hold with EN low, a hundredth of the standby limit | ≤ 10 | 0.04157 | 0.05619 | 2.54 | nA | schematic, tt, ss_cold, ff_hot |
| Supply at which the internal enable rises on a slow ramp with VCM at half the supply, set by the hold's own level since the comparison with VCM is then true at any supply | 1 to 1.65 | 1.326 | 1.375 | 1.437 | V | schematic, tt, ss_cold, ff_hot |
| Internal enable to REL with VCM at half the supply, where the internal enable rises well below the full supply | 80 to 200 | 95.22 | 112.5 | 132.2 | us | schematic, tt, ss_cold, ff_hot |
| Second harmonic of node 1 from its blocks' currents at the loop's DC levels, -65 dBc | ≤ 0.056 | 0.01348 | 0.01667 | 0.04474 | % | schematic, tt, ss_cold, ff_hot |
| Phase error of integrator 2 from the core's admittances at 50 kHz | ≤ 1 | 0.001615 | 0.0372 | 0.06855 | deg | extracted, tt, ss_cold, ff_hot |
| Coupling capacitance from N1 to N2, OTA2 biased off | ≤ 10 | 1.882 | 1.908 | 1.981 | fF | extracted, tt, ss_cold, ff_hot |
| Amplitude ratio VO1/VO2 that the core's admittances and follower gains give, without mismatch | -0.05 to 0.05 | -0.00431 | -0.0016 | 6.42e-04 | dB | extracted, tt, ss_cold, ff_hot |
<!-- characteristics: end -->

### Definitions

The whole-circuit figures are measured on VO1 and VO2 over the whole cycles of VO1 in the last 0.5 ms of a run of 2 ms from EN (`napquad_meas/`).

| Figure | Definition |
|---|---|
| Frequency | from VO1's rising crossings |
| Phase error | \|phase(VO2) − phase(VO1) − 90°\| of the two fundamentals |
| Amplitude | mean half peak-to-peak of VO1's cycles |
| Amplitude ratio | 20·log10 of VO1's fundamental over VO2's |
| THD | harmonics 2 to 10 of VO1 against its fundamental |
| THD of VO2 | the same for VO2 |
| Settling | time from EN's edge after which every cycle amplitude of VO1 stays within ±5 % of the mean of the last ten cycles |
| Power-up settling | the same, counted from the time at which VDD reaches 95 % of its final value, with EN tied to VDD through 1 kΩ |
| Start overshoot | the largest whole-cycle amplitude of VO1 after the release over the final amplitude, minus one; cycles longer than 1.5 times the final period (the parked interval and the followers' turn-on) are left out |
| Supply current | mean current from VDD, loads included |
| Quadrature cycles | cycles with a VO1 amplitude of 160 to 240 mV whose VO2 crossing lies 90 ± 10° from VO1's |
| Overshoot | (peak envelope − final)/(final − initial)·100 after VREF steps by +20 mV, so it is relative to the step |
| Supply AM | the 1 kHz part of VO1's cycle amplitudes, fitted over the ripple's whole periods after its first, against their mean |
| Supply FM | the peak of the 1 kHz part of VO1's cycle frequency, over the same periods |

## Frequency over corners and crossings

![Oscillation frequency at the sign-off corners and at the crossings](plots/frequency.png)

The frequency spans 41.1 to 58.1 kHz over the sign-off corners, inside the specification's window of 37.5 to 62.5 kHz. At the seven crossings of process, supply, temperature and passives run by `make crossings` (the crossing runs document, `doc/crossings.md`), it spans 36.9 to 64.4 kHz and misses the window at three of them, where the passives and the temperature move Gm/C the same way. The frequency trim of later work is the answer for them.

## Error budget

The phase of VO2 against VO1 departs from 90° by

    phase error ≈ atan(G2 / ω0·C2) − φ(OTA2) − Cc/C2

where G2 is the net conductance at node 2, φ(OTA2) the excess phase of OTA 2 from its input to its output, and Cc the coupling capacitance from node 1 to node 2. A positive G2 leads, while the OTA term and the coupling lag. The amplitude ratio is

    |VO1/VO2| = sqrt(Gm1·C2 / (Gm2·C1)) · A1/A2

where A1 and A2 are the follower gains, so a Gm or capacitor mismatch moves the ratio by half as much, and a follower gain mismatch fully. To first order neither mismatch moves the phase, because each only scales one integrator.

We measured each term on the extracted core with the core's admittance bench at tt, which holds both nodes at VCM and measures each admittance at 50 kHz. The spreads come from 30 fixed-seed mismatch samples of that bench (`signoff sim signoff/napquad_core.toml core --corner tt --samples 30`, at commit 855048c on 2026-12-25), and the whole-circuit figures from the sign-off run named in Characteristics.

| Term | Sensitivity at 48 kHz (ω0·C2 = 3.2 µS) | Measured, tt | Phase error | Amplitude ratio |
|---|---|---|---|---|
| Node-2 conductance G2 | 0.018° per nS | +0.25 nS mean, σ 0.087 nS | 0.004° lead, σ 0.002° | none |
| OTA 2 excess phase with Cc | 1° per degree, Cc 0.0054° per fF | +0.039° with Cc = 1.91 fF, σ 0.003° | 0.039° lead | none |
| Gm mismatch, Gm1 against Gm2 | 0.043 dB per 1 % | mean +0.18 %, σ 0.56 % | none to first order | σ 0.024 dB |
| Capacitor mismatch, C1 against C2 | 0.043 dB per 1 % | mean +0.036 %, σ 0.010 % | none to first order | +0.002 dB mean, σ below 0.001 dB |
| Follower gain mismatch | 0.087 dB per 1 % | mean 0.000 %, σ 0.003 % | none | σ below 0.001 dB |
| Core, all terms together | | | 0.043°, σ 0.003° (integrator 2) | +0.006 dB mean, σ 0.024 dB |
| Whole circuit, `osc` and `ratio` benches | | | 0.022° at tt, 0.003 to 0.087° over 30 samples | −0.029 dB mean, σ 0.030 dB, −0.117 dB at 3σ |

The core's own terms account for σ 0.024 dB of the ratio, almost all of it Gm mismatch, and 0.043° of integrator 2's phase error, which now leads. The super source followers match to 0.003 %, so their gain mismatch has dropped out of the ratio. The whole circuit adds about −0.035 dB of mean ratio and σ about 0.018 dB, from outside the core's small-signal admittances (the detector's input network on VO1 against its dummy on VO2, and large-signal operation), which is not traced further yet. Its phase error at tt (0.022°) is also smaller than integrator 2's (0.043°), and that difference is not traced either.

## Model

`model/napquad.va` is a Verilog-A model of the whole oscillator, compiled by OpenVAF (`make model` writes `build/model/napquad.osdi`). It holds both integrators with their node conductances and capacitances, each OTA as a tanh whose small-signal slope is Gm, gm3 as a tanh of R's tap voltage scaled by its tail current, the follower gains and DC shifts, a continuous peak follower as the detector, and the AGC's integrating OTA, zero, steering pair and release timer. It reads as the loop equation

    (s·C1 + G1 − gm3)(s·C2 + G2) + Gm1·Gm2 = 0

`model/napquad.spice` wraps it in a subcircuit with the pins of the transistor cell, so a testbench can swap one for the other. Load the OSDI file (`pre_osdi build/model/napquad.osdi`) and include a parameter card, which defines the model `napquad_va`. The cards `model/napquad_tt.mod`, `model/napquad_ss_cold.mod` and `model/napquad_ff_hot.mod` are generated from the model bench at each sign-off corner.

The model bench (`napquad_meas/model.py`, bench `model`) measures Gm1, Gm2 and their compression over ±200 mV, G1, G2, C1, C2, gm3 against ITAIL and the follower gains on the extracted core at the corner, with the core biased by the bias block. It then runs the model with them and the transistor oscillator beside it. The sign-off run gives the frequency agreement in Characteristics (model_agreement, at most 3 %). The AGC's values in the model are the design values of the AGC cell (its preset of 117 nA among them), and the model has no power-on hold, so the model's settling differs from the transistors' (within the first cycle against 0.16 ms at tt, 0.46 against 0.22 ms at ss_cold and 0.43 against 0.39 ms at ff_hot, in the sign-off run named in Characteristics), and its settling figures are for comparison between conditions, not for sign-off.

`make spectra` and `make agc-sweep` run the long records on the model: the spectrum of VO1 over at least 200 cycles at each corner, and the amplitude loop's settling against VREF from 150 to 250 mV above VCM and against steps of ±20 mV. Their results, with the runs that made them, are in the model records (`doc/model-records.md`).

## Frequency trim

napquad has no frequency trim yet. A trim from 10 to 100 kHz cannot come from the bias of the degenerated pairs (see the README, Later work).

## Layout

![Core layout](core-layout.png)

The core (both VDBAs, gm3, C1, C2, R, the two park switches and the node-2 dummy) is 98,764 µm². One OTA is drawn once and mirrored about the core's vertical axis, so each input pair sits in its own half and the fold and Z nodes stay inside their OTA (39.4 fF of fold wiring per OTA). C1 and C2 are eight 25 × 25 µm MIM units each in one common-centroid array with a ring of dummies, and the two OTAs' degeneration resistors are interleaved in one bank.

Two known biases of Magic's extraction apply to the core's figures. First, Magic counts the metal4 strap over each MIM unit as capacitance to the bottom plate (about 14 fF a unit at the 20 % top-plate coverage used here), which the top plate shields on silicon. The extracted C1 and C2 (10.57 pF at tt) therefore read about 1 % high and the extracted frequency about 1 % low. The model takes the extracted values, so the two agree. Second, Magic has no parasitic rule for the MIM top-plate plane, so the coupling from a top plate's edge to the other node's metal4 bus is not extracted. Every node bus keeps 4.7 µm from the other node's plates, where a 2-D solve gives about 6.3 aF/µm (31 aF/µm at 0.95 µm). With 150 µm of N1 and 177 µm of N2 at that spacing this adds about 2.0 fF to the 1.91 fF that Magic extracts at tt, about 0.011° more phase lag.
