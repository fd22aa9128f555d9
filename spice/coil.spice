.subckt coil p n vss
* Lumped R, L and C are used on purpose: the coil lies outside every drawn block and this is its model.

* SERIES BRANCH
l1 p mid 1.6n $ differential inductance
r1 mid n 3.83 tc1=3e-3 $ Q of 11 at 4.98 GHz with the substrate branches, aluminium-like tempco

* OXIDE AND SUBSTRATE, P END
cox_p p sub_p 40f
rsub_p sub_p vss 600
csub_p sub_p vss 10f

* OXIDE AND SUBSTRATE, N END
cox_n n sub_n 40f
rsub_n sub_n vss 600
csub_n sub_n vss 10f
.ends coil
