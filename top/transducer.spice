* bench transducer, differential source of 1 kohm riding on vcm
.subckt transducer outp outn vcm sig
ecm cm 0 vcm 0 1
ep np cm sig 0 0.5
en nn cm sig 0 -0.5
rp np outp 500
rn nn outn 500
.ends transducer
