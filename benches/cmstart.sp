Budlin start-up of the OP/ON common-mode loop, from power-down and from every node at VSS, DSEN high and low
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param alo={sqrt(800*1e-3)/2}
.param pdhigh=1

* PD released at 0.1 us; pdhigh=0 with uic starts every node at VSS instead
vpd pde 0 pwl(0 {pdhigh*vdd} 0.1u {pdhigh*vdd} 0.1001u 0)
vrfp rfpe 0 0
vrfn rfne 0 0
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(xdut.xopen.op) v(xdut.xopen.on) v(xdut.xopen.cmg) v(vddm)

.control
set num_threads=1
set worst = 0

foreach state 1 0
  alterparam dsen = $state

  * steady level from the operating point in normal operation
  alterparam pdhigh=0
  reset
  op
  let steady = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
  set steadyv = "$&steady"
  echo "steady_op_v_dsen$state = $steadyv"

  * from power-down
  * The level is read as a mean over 0.2 us, because OP/ON carry LO ripple.
  alterparam pdhigh=1
  reset
  tran 50p 1.2u 0 20p
  if time[length(time) - 1] < 1.19e-6
    echo "cmstart: the run from power-down stopped early with DSEN $state"
    quit 1
  end
  let opcm = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
  meas tran final_pd avg opcm from=1.0u to=1.2u
  let error_pd = abs(final_pd - $steadyv)*1000
  echo "op_error_mv_pd_dsen$state = $&error_pd"
  if error_pd > $worst
    set worst = "$&error_pd"
  end

  * from every node at VSS, PD low from the start
  alterparam pdhigh=0
  reset
  tran 50p 1.2u 0 20p uic
  if time[length(time) - 1] < 1.19e-6
    echo "cmstart: the run from VSS stopped early with DSEN $state"
    quit 1
  end
  let opcm = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
  meas tran final_rail avg opcm from=1.0u to=1.2u
  let error_rail = abs(final_rail - $steadyv)*1000
  echo "op_error_mv_rail_dsen$state = $&error_rail"
  if error_rail > $worst
    set worst = "$&error_rail"
  end
end

echo "op_error_mv = $worst"
.endc
.end
