// napquad behavioural model: two Gm-C integrators, gm3 on R's tap and the amplitude loop
//   node 1:  C1 dv1/dt = i1(v2) - G1 v1 + i3(v1)
//   node 2:  C2 dv2/dt = -i2(v1) - G2 v2
// so that (s C1 + G1 - gm3)(s C2 + G2) + Gm1 Gm2 = 0, with v1 and v2 about VCM and gm3 = di3/dv1 at 0.
// OpenVAF is continuous-time only (cross, timer, transition, idtmod and absdelay compile and are wrong),
// so the detector is a continuous peak follower and the AGC's release timer an RC ramp.

`include "constants.vams"
`include "disciplines.vams"

module napquad(VDD, VSS, EN, VCM, VREF, VO1, VO2);
    inout VDD, VSS, EN, VCM, VREF, VO1, VO2;
    electrical VDD, VSS, EN, VCM, VREF, VO1, VO2;
    electrical n1, n2, det, g, ramp;

    // integrators, measured on the core at the corner
    parameter real gm1 = 3.27e-6 from (0:inf);      // OTA1, node 2 to node 1 (S)
    parameter real gm2 = 3.27e-6 from (0:inf);      // OTA2, node 1 to node 2 (S)
    parameter real c1 = 10.65e-12 from (0:inf);     // node 1 to ground (F)
    parameter real c2 = 10.65e-12 from (0:inf);     // node 2 to ground (F)
    parameter real g1 = 308e-9 from [0:inf);        // node 1: R and the parasitics, gm3 off (S)
    parameter real g2 = 0 from (-inf:inf);          // node 2, net (S)
    // i = isat tanh(Gm v / isat), isat fitted to the chord of the OTA's DC transfer over +-200 mV
    parameter real isat1 = 3.3e-6 from (0:inf);     // (A)
    parameter real isat2 = 3.3e-6 from (0:inf);
    // negative conductance
    parameter real ktap = 0.25 from (0:1];          // tap of R from VCM, so the pair sees ktap v1
    parameter real vk = 0.077 from (0:inf);         // tanh scale of the pair, ITAIL ktap / gm3 (V)
    // followers
    parameter real fol1 = 0.95 from (0:inf);
    parameter real fol2 = 0.95 from (0:inf);
    parameter real vsh1 = 0.0 from (-inf:inf);      // DC of VO1 less VCM (V)
    parameter real vsh2 = 0.0 from (-inf:inf);
    parameter real fol1sq = 0.0 from (-inf:inf);    // second-order term of follower 1 (1/V)
    parameter real fol2sq = 0.0 from (-inf:inf);
    // amplitude loop, the design values of the detector and the AGC
    parameter real gdet = 10e-6 from (0:inf);       // charging conductance of the peak follower (S)
    parameter real vsoft = 2e-3 from (0:inf);       // knee of the rectifier (V)
    parameter real chold = 2e-12 from (0:inf);      // hold capacitor (F)
    parameter real idroop = 0.6e-9 from [0:inf);    // droop sink (A)
    parameter real gma = 70e-9 from (0:inf);        // integrating OTA (S)
    parameter real iagc = 5e-9 from (0:inf);        // its tail, the most it can deliver (A)
    parameter real ci = 3.5e-12 from (0:inf);       // integrating capacitor (F)
    parameter real cz = 20e-12 from [0:inf);        // zero capacitor, from the detector output (F)
    parameter real itop = 415e-9 from (0:inf);      // full steering current (A)
    parameter real gsteer = 0.8e-6 from (0:inf);    // steering pair, 1/(Rs + 1/gm + 1/gm) (S)
    parameter real ipre = 117e-9 from (0:inf);      // preset held while EN is low, gm3 R near 1.18 (A)
    // enable
    parameter real ven = 0.9 from (0:inf);          // EN threshold (V)
    parameter real gpark = 1e-6 from (0:inf);       // park switch and resets while EN is low (S)
    parameter real trelease = 40e-6 from (0:inf);   // AGC release after EN (s)

    real on, freed, itail, vs, vpre, drive, vamp, zero_in;

    analog begin
        on = 0.5 * (1 + tanh((V(EN, VSS) - ven) / 0.02));
        vamp = V(VREF, VCM);

        // steering pair: ITAIL = itop (1 - tanh(vg / vs)) / 2, slope gsteer at mid-range
        vs = itop / (2 * gsteer);
        vpre = vs * atanh(1 - 2 * ipre / itop);
        itail = 0.5 * itop * (1 - tanh(V(g) / vs));

        // node 1: C1, G1, OTA1 and gm3, i3 = ITAIL tanh(ktap v1 / vk)
        I(n1) <+ c1 * ddt(V(n1)) + g1 * V(n1) - on * isat1 * tanh(gm1 * V(n2) / isat1)
                 - on * itail * tanh(ktap * V(n1) / vk);
        // node 2: C2, G2, OTA2 and the park switch
        I(n2) <+ c2 * ddt(V(n2)) + g2 * V(n2) + on * isat2 * tanh(gm2 * V(n1) / isat2)
                 + (1 - on) * gpark * (V(n2) - vamp);

        // peak follower on VO1's swing, with its droop, reset while EN is low
        drive = fol1 * V(n1) - V(det);
        I(det) <+ chold * ddt(V(det)) - gdet * vsoft * ln(1 + limexp(drive / vsoft))
                  + idroop * tanh(V(det) / vsoft) + (1 - on) * gpark * V(det);

        // release timer: V(ramp) crosses one half at trelease, as the AGC cell's timer does
        I(ramp) <+ trelease / ln(2) * 1e-9 * ddt(V(ramp)) + 1e-9 * (V(ramp) - on);
        freed = 0.5 * (1 + tanh((V(ramp) - 0.5) / 0.02));

        // integrating OTA on the error, zero from the detector output alone; preset until release,
        // with the zero fed from the target until then, so that the release gives no kick
        zero_in = freed * V(det) + (1 - freed) * vamp;
        I(g) <+ (ci + cz) * ddt(V(g)) - cz * ddt(zero_in)
                - freed * iagc * tanh(gma * (V(det) - vamp) / iagc)
                + (1 - freed) * gpark * (V(g) - vpre);

        // followers
        V(VO1, VSS) <+ V(VCM, VSS) + vsh1 + fol1 * V(n1) + fol1sq * V(n1) * V(n1);
        V(VO2, VSS) <+ V(VCM, VSS) + vsh2 + fol2 * V(n2) + fol2sq * V(n2) * V(n2);
    end
endmodule
