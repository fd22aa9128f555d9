# Finger count and model selection outside signoff

The pump and bias were first tuned in bare ngspice runs. signoff runs ngspice with a start-up file that sets ngbehavior=hsa, and under that setting a device with nf fingers is binned and sized per finger. Without it an nfet of w=80 nf=40 carried 17% more current than 40 single 2 um devices, and every mirror ratio between devices of different finger counts was off by 8 to 17%. The first signoff run therefore read Icp = 407 uA and a clamp at 0.91 V, where the bare runs had shown 505 uA and 1.11 V.

Every scratch run now uses a copy of the signoff start-up file (num_threads, ng_nomodcheck, norefvalue, numdgt and ngbehavior=hsa) through SPICE_USERINIT_DIR, and the ratios were tuned again under it. Under hsa the ratios follow the finger counts exactly, so the trim of the fixed sink that had been added for the bare runs was removed.
