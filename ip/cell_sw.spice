* cell_sw: cascode and differential switch pair of one Bucket-Pair cell of n units (15.625 uA each).
*
*   s    drain node of the cell's n unit sources (unit_array)
*   VBC  cascode gate; the bias block sets it so that s sits at least 50 mV above the unit's Vdsat
*        (72 mV at ss, -40 C; 121 mV at tt; 173 mV at ff, 85 C, 1.32 V)
*   cd   cascode drain = common source of the switch pair (to the measurement mux for half cells)
*   GP   gate of the switch to IOUTP, GN of the switch to IOUTN; the drivers swing them from VSWL
*        (0.14 to 0.29 V over the corners) to VDD, so the off switch is well below threshold and the on
*        switch stays saturated with its drain at VDD - 0.2 V or higher.
*
* Widths scale with n (W = n*w0); each device is drawn as n fingers of w0 with shared diffusions, so
* each finger carries half a 0.38 um strip on either side and the two end strips are 0.34 um:
* as = ad = W*0.19u + w0*0.15u, ps = pd = W + (n+1)*0.38u.
* Operating points with the bias block, all cells on, output at VDD - 0.2 V (hand runs of the DC
* operating point, schematic, no mismatch; unit 15.81 uA at tt, 15.70 uA at ss, -40 C):
*                   s      cd     cd - s  unit Vdsat  cascode Vdsat  switch Vgs
*   tt, 1.2 V, 27 C 0.331  0.687  0.357   0.209       0.146          0.513
*   ss, 1.08 V, -40 0.246  0.497  0.251   0.174       0.124          0.583
*   ss, 1.08 V, 85  0.337  0.559  0.222   0.248       0.170          0.521
*   ff, 1.32 V, 85  0.416  0.875  0.459   0.243       0.166          0.445
*   cascode w0 = 3 um, L = 0.3 um: at ss, -40 C cd - s = 0.251 V >= its Vdsat + 0.1 V = 0.224 V. The
*     first cut's 2 um had Vdsat 0.139 V there, 11 mV short of that margin; 3 um lowers Vdsat by 15 mV.
*     L = 0.3 um for output resistance at a moderate drain capacitance on cd.
*   switch w0 = 6 um, L = 0.13 um: the on switch's Vgs at 250 uA sets cd = VDD - Vgs, the cascode's
*     room. The first cut's 3 um left cd at 0.451 V at ss, -40 C; 6 um raises it to 0.497 V (4 um:
*     0.471 V). This doubles the switch drains on each output; the settle bench stays under 1.8 ns at
*     the four corners. Minimum L for the least gate charge and drain capacitance.
.subckt cell_sw VSS s VBC GP GN IOUTP IOUTN cd n=16
.param w0c=3u lc=0.3u w0s=6u ls=0.13u
* Cascode: holds s nearly fixed against the switching of cd and the output swing (output resistance).
xmc cd VBC s VSS sg13_lv_nmos w={n*w0c} l={lc} ng={n}
+ as={n*w0c*0.19u+w0c*0.15u} ad={n*w0c*0.19u+w0c*0.15u} ps={n*w0c+(n+1)*0.38u} pd={n*w0c+(n+1)*0.38u}
* Switch to IOUTP (GP high: the cell's current flows out of IOUTP).
xmp IOUTP GP cd VSS sg13_lv_nmos w={n*w0s} l={ls} ng={n}
+ as={n*w0s*0.19u+w0s*0.15u} ad={n*w0s*0.19u+w0s*0.15u} ps={n*w0s+(n+1)*0.38u} pd={n*w0s+(n+1)*0.38u}
* Switch to IOUTN.
xmn IOUTN GN cd VSS sg13_lv_nmos w={n*w0s} l={ls} ng={n}
+ as={n*w0s*0.19u+w0s*0.15u} ad={n*w0s*0.19u+w0s*0.15u} ps={n*w0s+(n+1)*0.38u} pd={n*w0s+(n+1)*0.38u}
.ends cell_sw
