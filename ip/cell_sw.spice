.subckt cell_sw VSS s VBC GP GN IOUTP IOUTN cd n=16
* n fingers of w0 a device, shared diffusions
.param w0c=3u lc=0.3u w0s=6u ls=0.13u

* CASCODE
* 3 um a unit keeps cd - s 27 mV above Vdsat + 0.1 V at ss, -40 C (2 um missed it by 11 mV);
* L = 0.3 um for output resistance at a moderate load on cd.
xmc cd VBC s VSS sg13_lv_nmos w={n*w0c} l={lc} ng={n}
+ as={n*w0c*0.19u+w0c*0.15u} ad={n*w0c*0.19u+w0c*0.15u} ps={n*w0c+(n+1)*0.38u} pd={n*w0c+(n+1)*0.38u}

* SWITCH PAIR
* 6 um a unit: the on switch's Vgs sets cd = VDD - Vgs, the cascode's room (cd 0.497 V at ss, -40 C;
* 0.451 V with 3 um). Minimum L for the least gate charge.
xmp IOUTP GP cd VSS sg13_lv_nmos w={n*w0s} l={ls} ng={n}
+ as={n*w0s*0.19u+w0s*0.15u} ad={n*w0s*0.19u+w0s*0.15u} ps={n*w0s+(n+1)*0.38u} pd={n*w0s+(n+1)*0.38u}
xmn IOUTN GN cd VSS sg13_lv_nmos w={n*w0s} l={ls} ng={n}
+ as={n*w0s*0.19u+w0s*0.15u} ad={n*w0s*0.19u+w0s*0.15u} ps={n*w0s+(n+1)*0.38u} pd={n*w0s+(n+1)*0.38u}
.ends cell_sw
