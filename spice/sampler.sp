.subckt sampler DP DN CKP CKN QP QN NBIAS VCC VDD VSS

* tails
xmtm tailm NBIAS VSS VSS sg13_lv_nmos w=30u l=0.5u ng=6 $ 1.5 mA master tail
xmts tails NBIAS VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 $ 0.7 mA slave tail, sets clock-to-q

* clock level shift
xqfp VCC CKP ckps VSS npn13G2 Nx=1 $ 0.5 mA follower, nx=1 is ample
xqfn VCC CKN ckns VSS npn13G2 Nx=1 $ 0.5 mA follower, nx=1 is ample
xrfp ckps VSS VSS rppd w=0.5u l=5.5u $ 0.5 mA follower
xrfn ckns VSS VSS rppd w=0.5u l=5.5u $ 0.5 mA follower

* master, transparent while the clock is low
xrcm VCC topm VSS rppd w=12u l=0.57u $ 30 mV common drop keeps vbc below 0.3 V
xrmp topm mp VSS rppd w=2u l=0.97u $ 275 mV swing at typ, mid-window over corners
xrmn topm mn VSS rppd w=2u l=0.97u $ 275 mV swing at typ, mid-window over corners
xqmd1 mn DP trackm VSS npn13G2 Nx=1 $ small pair for low data-line load
xqmd2 mp DN trackm VSS npn13G2 Nx=1 $ small pair for low data-line load
xqmh1 mn mp holdm VSS npn13G2 Nx=1 $ 1.5 mA, below the 2.5 mA peak-ft current of nx=1
xqmh2 mp mn holdm VSS npn13G2 Nx=1 $ 1.5 mA, below the 2.5 mA peak-ft current of nx=1
xqmc1 trackm ckns tailm VSS npn13G2 Nx=1 $ carries the whole 1.5 mA master tail
xqmc2 holdm ckps tailm VSS npn13G2 Nx=1 $ carries the whole 1.5 mA master tail

* slave, transparent while the clock is high
xrcs VCC tops VSS rppd w=4u l=0.53u $ 40 mV common drop
xrsp tops QP VSS rppd w=1u l=0.99u $ 275 mV swing at typ into the lane load
xrsn tops QN VSS rppd w=1u l=0.99u $ 275 mV swing at typ into the lane load
xqsd1 QN mp tracks VSS npn13G2 Nx=1 $ 0.7 mA slave, smallest device
xqsd2 QP mn tracks VSS npn13G2 Nx=1 $ 0.7 mA slave, smallest device
xqsh1 QN QP holds VSS npn13G2 Nx=1 $ 0.7 mA slave, smallest device
xqsh2 QP QN holds VSS npn13G2 Nx=1 $ 0.7 mA slave, smallest device
xqsc1 tracks ckps tails VSS npn13G2 Nx=1 $ carries the whole 0.7 mA slave tail
xqsc2 holds ckns tails VSS npn13G2 Nx=1 $ carries the whole 0.7 mA slave tail
.ends sampler
