* ============================================================================
* trim_cap.spice    3-bit switched cap_cmim trim bank
* ============================================================================
*
* Set floating=1 where bot is a signal node (C2, bot at N2), and 0 otherwise:
* the sizes are linear in it. The switch source then sits near 1.65 V, so the
* switch is made wider.
* Switch junctions: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).

.subckt trim_cap top bot t0 t1 t2 vss cnom=3.70p cpar=0 floating=0

* ----------------------------------------------------------------------------
* Sizes
* ----------------------------------------------------------------------------
* cmim density and perimeter term of the kit model, for the square sides
.param carea     = 1.5e-3
.param cperim    = 40e-12
.param cunit     = {0.0733*cnom}
.param sideunit  = {(sqrt(16*cperim*cperim + 4*carea*cunit) - 4*cperim)/(2*carea)}

* Switch width per pF of unit, sized at ss_hot (3.0 V, 125 C) with cmim at
* +10%. Grounded: R_on x W is 2.2 kOhm um, so 28 um/pF gives 0.09 ns.
* Floating: with the source at 1.65 V R_on x W is 12 kOhm um, so 150 um/pF
* gives 0.1 ns.
.param wswitch   = {cunit/1p*(28u + floating*122u)}

* Off-unit residual: drain junction and overlap (0.75 fF/um), wire and plate
* parasitics, in series with the unit.
.param cdrain    = {0.75f/1u*wswitch + 1f + 0.004*cunit}
.param cresidual = {cunit*cdrain/(cunit + cdrain)}

* The 4x unit is off at code 3. In grounded use its residual and the top wire
* appear between top and bot, so the fixed part gives them back.
.param cwiretop  = 5f
.param cfixed    = {0.780*cnom - cpar - (1 - floating)*(4*cresidual + cwiretop)}
* The fixed part is two equal plates, so that two banks drawn side by side
* can be cross-coupled against a gradient.
.param sidefixed = {(sqrt(16*cperim*cperim + 2*carea*cfixed) - 4*cperim)/(2*carea)}

* ----------------------------------------------------------------------------
* Fixed part
* ----------------------------------------------------------------------------
xcfixa top bot cap_cmim w={sidefixed} l={sidefixed}
xcfixb top bot cap_cmim w={sidefixed} l={sidefixed}

* ----------------------------------------------------------------------------
* Switched units, one cap and one switch per cell
* ----------------------------------------------------------------------------
* bit 0
xc0a  top p0a cap_cmim w={sideunit} l={sideunit}
xs0a  p0a t0 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}

* bit 1
xc1a  top p1a cap_cmim w={sideunit} l={sideunit}
xs1a  p1a t1 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xc1b  top p1b cap_cmim w={sideunit} l={sideunit}
xs1b  p1b t1 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}

* bit 2
xc2a  top p2a cap_cmim w={sideunit} l={sideunit}
xs2a  p2a t2 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xc2b  top p2b cap_cmim w={sideunit} l={sideunit}
xs2b  p2b t2 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xc2c  top p2c cap_cmim w={sideunit} l={sideunit}
xs2c  p2c t2 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xc2d  top p2d cap_cmim w={sideunit} l={sideunit}
xs2d  p2d t2 bot vss sg13_hv_nmos w={wswitch} l=0.45u
+     as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}

* ----------------------------------------------------------------------------
* Wire-load estimates
* ----------------------------------------------------------------------------
cwtop top vss {cwiretop}
cw0a  p0a vss {1f + 0.004*cunit}
cw1a  p1a vss {1f + 0.004*cunit}
cw1b  p1b vss {1f + 0.004*cunit}
cw2a  p2a vss {1f + 0.004*cunit}
cw2b  p2b vss {1f + 0.004*cunit}
cw2c  p2c vss {1f + 0.004*cunit}
cw2d  p2d vss {1f + 0.004*cunit}

.ends trim_cap
