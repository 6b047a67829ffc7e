* Falrin core saturation replicas
* The extraction renames and splits the core's devices, so their own vdss cannot be probed. Each
* replica is one finger of its device, held by ideal followers at that device's terminal voltages, so
* it draws nothing from the macro. Its vdss is then the device's own.
.subckt core_replicas drain gate src tail ncas icore
emd m1d 0 drain 0 1
em1g m1g 0 gate 0 1
em1s m1s 0 src 0 1
xm1rep m1d m1g m1s 0 sg13_lv_nmos w=5u l=0.13u ad={5u*0.29u} as={5u*0.29u} pd={5u+0.58u} ps={5u+0.58u}
emcd mcd 0 src 0 1
emcs mcs 0 tail 0 1
xmcrep mcd ncas mcs 0 sg13_lv_nmos w=5u l=0.13u ad={5u*0.29u} as={5u*0.29u} pd={5u+0.58u} ps={5u+0.58u}
emtd mtd 0 tail 0 1
xmtrep mtd icore 0 0 sg13_lv_nmos w=10u l=1u ad={10u*0.29u} as={10u*0.29u} pd={10u+0.58u} ps={10u+0.58u}
.ends
