* fingers: parallel instances against one wide instance, nfet_01v8 and pfet_01v8 at tt

* MODELS
* make fingers fills in the kit's combined library folder. The nf case needs ngbehavior=hsa,
* which the .spiceinit that make fingers writes beside the deck sets.
.lib @LIB@/sky130.lib.spice tt
.option gmin=1e-15
.temp 27

* BIAS
* NMOS sources and bodies at 0 V, PMOS sources and bodies at 0.6 V. Each group of devices
* has its own 0 V ammeter in the drain.
vdrain nd 0 0.6
vngate ng 0 0.6
vsource ps 0 0.6
vpgate pg 0 0

* FOUR 0.42 UM NMOS FINGERS
vfour_fingers nd four_fingers 0
xfour1 four_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xfour2 four_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xfour3 four_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xfour4 four_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
vfour_single nd four_single 0
xfour0 four_single ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35

* 6 UM NMOS
vwide_single nd wide_single 0
xwide0 wide_single ng 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.35
vwide_fingers nd wide_fingers 0
xwide1 wide_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35
xwide2 wide_fingers ng 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.35

* 4 UM PMOS
xup0 up_single pg ps ps sky130_fd_pr__pfet_01v8 w=4 l=0.35
vup_single up_single 0 0
xup1 up_fingers pg ps ps sky130_fd_pr__pfet_01v8 w=2 l=0.35
xup2 up_fingers pg ps ps sky130_fd_pr__pfet_01v8 w=2 l=0.35
vup_fingers up_fingers 0 0

* 4 UM PMOS WITH NF=2
xsplit0 split pg ps ps sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=2
vsplit split 0 0

.control
set num_threads=1
echo "case |vgs| single_na fingers_na fingers/single"
set vgs = 0.6
repeat 2
  op

  * a: four 0.42 um fingers against four times one
  let single = 4 * i(vfour_single) * 1e9
  let parallel = i(vfour_fingers) * 1e9
  let ratio = parallel / single
  echo "a_nfet_4x0.42 $vgs $&single $&parallel $&ratio"

  * b: two 3 um fingers against one 6 um instance
  let single = i(vwide_single) * 1e9
  let parallel = i(vwide_fingers) * 1e9
  let ratio = parallel / single
  echo "b_nfet_2x3 $vgs $&single $&parallel $&ratio"

  * c: two 2 um fingers against one 4 um instance
  let single = i(vup_single) * 1e9
  let parallel = i(vup_fingers) * 1e9
  let ratio = parallel / single
  echo "c_pfet_2x2 $vgs $&single $&parallel $&ratio"

  * d: two 2 um fingers against one w=4 nf=2 instance
  let single = i(vsplit) * 1e9
  let parallel = i(vup_fingers) * 1e9
  let ratio = parallel / single
  echo "d_pfet_2x2_nf2 $vgs $&single $&parallel $&ratio"

  alter vngate dc=0
  alter vpgate dc=0.6
  set vgs = 0
end
.endc
.end
