*******************************************************************************
*
* made-up thin-oxide devices
* Valid range for model:                L = (0.13 - 10)um
*                                       W = (0.15 - 10)um
*
*******************************************************************************

.model made_up_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0
+ toxo          =  2.2404e-09                  lap           =  2.9423e-08

.model made_up_nmos_psp_rf pspnqs103va       type          =  +1
+ level         =  103.60                      tr            =  27.0

*******************************************************************************
*
* made-up thick-oxide devices
* Valid range for model:                L = (0.45 - 10)um   nmos
*                                       L = (0.40 - 20)um   pmos
*                                       W = (0.30 - 10)um
*
* later changes:
* - none
*******************************************************************************

.model made_up_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      tr            =  27.0
+ rjunso        =  'rfmode * 5000.0 * l/w'

*******************************************************************************
* Valid range for model:                L = 0.13 to 10 um
*                                       W = (0.15 - 10)um
*
*******************************************************************************

.model made_up_garbled_psp psp103va          type          =  +1
+ level         =  103.60                      tr            =  27.0

*******************************************************************************
* Valid range for model:                L = (0.13 - 10)um
*                                       W = (0.15 - 10)um
*
*******************************************************************************

.model made_up_bounded_psp psp103va          type          =  +1
+ level         =  103.60                      lmax          =  1e-05
