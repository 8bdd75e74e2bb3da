.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* VDD VDD
* A A
* Y Y
*
*

M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.179 $Y=0.027
M3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
M5 N_M5_d N_M5_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.179 $Y=0.162


* .include "BUFx2_ASAP7_75t_R.pex.sp.pxi"

* Start of included file BUFx2_ASAP7_75t_R.pex.sp.pxi
x_PM_BUFx2_ASAP7_75t_R%Y vss Y N_M1_d N_M2_d N_M4_d N_M5_d N_Y_8 N_Y_11 N_Y_12
+ N_Y_13 N_Y_1 N_Y_2 N_Y_7 PM_BUFx2_ASAP7_75t_R%Y
cc_1 N_Y_8 N_4_11 0.0272351f $X=0.1475 $Y=0.2025
cc_2 N_Y_8 N_4_20 0.000986935f $X=0.1475 $Y=0.2025
cc_3 N_Y_8 N_4_21 0.000986935f $X=0.1475 $Y=0.2025
cc_4 N_Y_8 N_4_1 0.00137717f $X=0.1475 $Y=0.2025
cc_5 N_Y_8 N_4_2 0.00149005f $X=0.1475 $Y=0.2025
cc_6 N_Y_11 N_4_15 0.0016779f $X=0.149 $Y=0.036
cc_7 N_Y_12 N_4_17 0.0016779f $X=0.2185 $Y=0.234
cc_8 N_Y_13 N_4_22 0.00174561f $X=0.243 $Y=0.0855
cc_9 N_Y_1 N_4_11 0.00193056f $X=0.162 $Y=0.0675
cc_10 N_Y_2 N_4_11 0.00193056f $X=0.162 $Y=0.2025
cc_11 N_Y_1 N_4_22 0.0020869f $X=0.162 $Y=0.0675
cc_12 N_Y_7 N_4_11 0.0106046f $X=0.1475 $Y=0.0675
cc_13 N_Y_7 N_4_12 0.0188248f $X=0.1475 $Y=0.0675
cc_14 N_Y_8 N_4_12 0.0708374f $X=0.1475 $Y=0.2025
x_PM_BUFx2_ASAP7_75t_R%A vss A N_M0_g N_M3_g N_A_3 N_A_4 N_A_6 N_A_1
+ PM_BUFx2_ASAP7_75t_R%A
x_PM_BUFx2_ASAP7_75t_R%4 vss N_M1_g N_M4_g N_M2_g N_M5_g N_M0_s N_M3_s N_4_5
+ N_4_6 N_4_20 N_4_21 N_4_11 N_4_16 N_4_18 N_4_19 N_4_13 N_4_14 N_4_1 N_4_2
+ N_4_15 N_4_17 N_4_22 N_4_12 PM_BUFx2_ASAP7_75t_R%4
cc_15 N_4_5 N_A_3 0.00287445f $X=0.054 $Y=0.0675
cc_16 N_4_6 N_A_3 0.00407726f $X=0.054 $Y=0.2025
cc_17 N_4_20 N_A_3 0.00103593f $X=0.111 $Y=0.1035
cc_18 N_4_21 N_A_3 0.00103593f $X=0.111 $Y=0.1665
cc_19 N_4_11 N_A_3 0.00155507f $X=0.135 $Y=0.0245
cc_20 N_4_16 N_A_3 0.00182555f $X=0.111 $Y=0.135
cc_21 N_4_18 N_A_4 0.003412f $X=0.0875 $Y=0.036
cc_22 N_4_19 N_A_6 0.003412f $X=0.0875 $Y=0.234
cc_23 N_4_13 N_A_3 0.0147093f $X=0.056 $Y=0.054
cc_24 N_4_14 N_A_1 0.00416619f $X=0.056 $Y=0.216
cc_25 N_4_14 N_A_3 0.0536214f $X=0.056 $Y=0.216


* End of included file BUFx2_ASAP7_75t_R.pex.sp.pxi
.ends
*

* Design:	BUFx3_ASAP7_75t_R
* Created:	"Sat Jan 22 2022"
* Vendor:	"Mentor Graphics Corporation"
* Program:	"Calibre xACT 3D"
* Version:	"v2017.4_19.14"
* Corner Name: typical_27
* Nominal Temperature: 25C
* Circuit Temperature: 27C
* 
* Integrated TICER reduction is not enabled.
* SHORT DELAY THRESHOLD: 2e-15
* Fill Mode: NG
* PEX REDUCE CC ABSOLUTE : 1
* PEX REDUCE CC RELATIVE : 0.01
* Delta transform mode : 344834

* .include "BUFx3_ASAP7_75t_R.pex.sp.pex"

* Start of included file BUFx3_ASAP7_75t_R.pex.sp.pex
