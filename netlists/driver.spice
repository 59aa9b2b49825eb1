* Switch-pair driver

* M1 ties DRV to VDCIN while VG is low, and M2 ties it to VSS while VG
* is high. M1's well sits at its source, VDCIN.
.subckt driver VG DRV VDCIN VSS
XM1 DRV VG VDCIN VDCIN sg13_lv_pmos w=40u l=0.13u ng=16
XM2 DRV VG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends driver
