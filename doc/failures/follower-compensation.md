# follower: compensation capacitance shows up as distortion

The super source follower's loop runs from OUT through MF (as a common-gate stage) to X and back through MO. Into 10 pF it rings unless X is compensated, and the first cut put a plain capacitor from X to VDD (varactor units of 10 x 10 µm, about 0.8 pF each). Against the 20 mV step of the `follower` bench (10 ns edge) the overshoot only fell below 10 % with about 26 pF at X, where the bench gave 0.28 % HD2 at tt. With 3 pF the HD2 was 0.05 % but the step overshot by 38 %. An ideal linear capacitor in place of the varactors gave the same HD2, so the varactor is not the cause.

The cause is where the compensation current goes. X must move by about 40 mV to swing MO's current by the ±2.1 µA that the load takes at 200 mV, and MO works in weak inversion, so that movement carries a large second harmonic. Its current through the capacitor can only flow in MF, whose current is then no longer constant, and the harmonic appears in MF's Vgs. At a fixed step response the error goes as 1/(I_MO · gm_MF · crossover), and the 10 µA row fixes the sum of MF's and MO's currents. The overshoot itself is a slow tail rather than ringing, because the input edge first charges the load through MF with charge borrowed from the capacitor at X.

We put a res_high_po (RZ, 36 kOhm) in series with the capacitor and a 1 pF MIM from the far side of RZ (XC) to OUT. RZ adds a zero near the output pole, so about 3.2 pF is enough, and the MIM returns part of the borrowed charge from OUT during an edge. With the kit's varactors this met both rows at the three corners (THD at most 0.049 %, overshoot at most 9.8 %), but the varactor model stops the whole-circuit deck, as the note on the varactor overflow explains. With PFET accumulation capacitors the capacitance no longer rises at ff_hot, so the best balance leaves THD at 0.051 % at ss_cold with overshoot at most 9.8 %. Source degeneration of MO would help the distortion, but 10 kOhm already costs the headroom at IN = VCM + 0.25 V and ss_cold (gain there fell to 0.937). More sink current would help too, but the follower is at 9.87 µA of its 10 µA at tt.
