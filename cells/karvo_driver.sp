* ------------------------------------------------------------------------------
* karvo_driver.sp
* Driver cascode with base resistors
* ------------------------------------------------------------------------------

.subckt karvo_driver inp inn outp outn vcbp vcbn cbgndp cbgndn gnd

* ==============================================================================
* Base resistors
* ==============================================================================
* About 4.4 ohm of rsil in series with each CE base, for stability near
* 200 GHz. With the collector shunt, the neutralizing pair and the CB base
* paths of the level above, the driver alone has a least Rollet K of 1.74 at
* fast_cold and 1.32 with hbt bcs against res and cap wcs (driver deck), and
* 1.02 at fast_cold without it. 3.2 ohm left 1.13 at that crossing.
XR1 inp nbp gnd rsil w=6e-6 l=2.5e-6 b=0 m=1
XR2 inn nbn gnd rsil w=6e-6 l=2.5e-6 b=0 m=1

* ==============================================================================
* Cascode pair
* ==============================================================================
* 4 units a side at 2 mA each; the middle node is tied
XQ1 midp nbp gnd gnd npn13G2 Nx=1 m=4
XQ2 midn nbn gnd gnd npn13G2 Nx=1 m=4
XQ3 outp nbasep midp gnd npn13G2 Nx=1 m=4
XQ4 outn nbasen midn gnd npn13G2 Nx=1 m=4

* CB base decoupling
XC1 nbasep cbgndp cap_cmim w=20e-6 l=20e-6
XC2 nbasen cbgndn cap_cmim w=20e-6 l=20e-6

* CB base feed
* 30 ohm of rsil between the decap and the vcb line, so the decap and the
* inductance of the line back to the other half form no high-Q tank (it
* rang near 40 GHz with K below 1); the DC drop is under 1 mV at rest
XR9  vcbp nbasep gnd rsil w=2e-6 l=7.3e-6 b=0 m=1
XR10 vcbn nbasen gnd rsil w=2e-6 l=7.3e-6 b=0 m=1

* collector shunt
* 2 x 600 ohm of rppd across the collectors, with a MIM holding their middle.
* The cascode's output is nearly lossless below 30 GHz, and without the shunt
* the driver alone had Rollet K below 0 from 1 to 90 GHz at every corner.
* Through the MIM the same resistors also load the common mode. The shunt
* carries no DC.
XR11 outp nsh  gnd rppd w=2e-6 l=4.5e-6 b=0 m=1
XR12 outn nsh  gnd rppd w=2e-6 l=4.5e-6 b=0 m=1
XC3  nsh  gnd  cap_cmim w=20e-6 l=20e-6

* neutralizing pair
* 2 fF from each CE base to the other side's CE collector cancels part of
* the CE's own base-collector capacitance, for 0.3 dB more amplifier gain
* and more K margin at tt. The MIM does not track the HBT corner, so with
* hbt bcs and cap wcs 3 fF overcompensated the driver to K of 0.48, and
* 5 fF did so at fast_cold. This is close to the kit's least MIM side.
XC4  nbp  midn cap_cmim w=1.15e-6 l=1.15e-6
XC5  nbn  midp cap_cmim w=1.15e-6 l=1.15e-6

* ==============================================================================
* Wire loads
* ==============================================================================
XW1 nbp  gnd cparasitic c=3f
XW2 nbn  gnd cparasitic c=3f
XW3 midp gnd cparasitic c=3f
XW4 midn gnd cparasitic c=3f
XW5 outp gnd cparasitic c=4f
XW6 outn gnd cparasitic c=4f
XW7 inp  gnd cparasitic c=3f
XW8 inn  gnd cparasitic c=3f

.ends karvo_driver
