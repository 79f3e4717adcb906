* made-up PSP subcircuits in the form of the SG13G2 ones, each on a card of psp_parm.lib
.subckt made_up_nmos d g s b
+ w=0.35u l=0.34u ng=1 z1=0.34e-6 wmin=0.15e-6 rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_nmos d g s b made_up_nmos_psp w=w l=l nf='ng' as='max(w/ng,wmin)*z1' ad='max(w/ng,wmin)*z1'
.else
    Nmade_up_nmos d g s b made_up_nmos_psp_rf w=w l=l nf='ng'
.endif
.ends

.subckt made_up_pmos d g s b
+ w=0.35u l=0.28u ng=1 rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_pmos d g s b made_up_pmos_psp w=w l=l nf='ng'
.endif
.ends

.subckt made_up_bare d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_bare d g s b made_up_nmos_psp_rf w=w l=l
.endif
.ends

.subckt made_up_garbled d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_garbled d g s b made_up_garbled_psp w=w l=l
.endif
.ends

.subckt made_up_bounded d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_bounded d g s b made_up_bounded_psp w=w l=l
.endif
.ends

.subckt made_up_orphan d g s b
+ w=0.35u l=0.34u rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_orphan d g s b made_up_absent_psp w=w l=l
.endif
.ends

.subckt made_up_floor d g s b
+ w=0.35u l=0.34u wmin=0.15e-6 rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_floor d g s b made_up_nmos_psp w='max(w,wmin)' l=l
.endif
.ends

.subckt made_up_short d g s b
+ w=0.35u l=0.34u lmin=0.13e-6 rfmode=0
.include psp_parm.lib
.if (rfmode == 0)
    Nmade_up_short d g s b made_up_nmos_psp w=w l=l
.endif
.ends

.subckt made_up_lone d g s b
+ w=0.35u l=0.34u rfmode=0
.if (rfmode == 0)
    Nmade_up_lone d g s b made_up_nmos_psp w=w l=l
.endif
.ends
