tree bench: latency, address setup, head start and time resolution of wta_tree
.include hit_driver.sp
.option noinit

* SUPPLY AND PHASES
* Each pattern is one transient from the operating point in precharge
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 0.1n 0 0.18n {vdd})
veval eval 0 pwl(0 0 0.2n 0 0.28n {vdd})

* LEAVES
* The control block sets each source with alter. Each hit passes two lvt inverters sized like the output of a
* leaf latch, so that no tree input sees an ideal step.
vin0 in0 0 0
vin1 in1 0 0
vin2 in2 0 0
vin3 in3 0 0
vin4 in4 0 0
vin5 in5 0 0
vin6 in6 0 0
vin7 in7 0 0
vin8 in8 0 0
vin9 in9 0 0
vin10 in10 0 0
vin11 in11 0 0
vin12 in12 0 0
vin13 in13 0 0
vin14 in14 0 0
vin15 in15 0 0
xd0 in0 hit0 vdd 0 hit_driver
xd1 in1 hit1 vdd 0 hit_driver
xd2 in2 hit2 vdd 0 hit_driver
xd3 in3 hit3 vdd 0 hit_driver
xd4 in4 hit4 vdd 0 hit_driver
xd5 in5 hit5 vdd 0 hit_driver
xd6 in6 hit6 vdd 0 hit_driver
xd7 in7 hit7 vdd 0 hit_driver
xd8 in8 hit8 vdd 0 hit_driver
xd9 in9 hit9 vdd 0 hit_driver
xd10 in10 hit10 vdd 0 hit_driver
xd11 in11 hit11 vdd 0 hit_driver
xd12 in12 hit12 vdd 0 hit_driver
xd13 in13 hit13 vdd 0 hit_driver
xd14 in14 hit14 vdd 0 hit_driver
xd15 in15 hit15 vdd 0 hit_driver

* TREE
xtree hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15 preb eval strobe
+ addr0 addr1 addr2 addr3 valid vdd 0 wta_tree
* A pin and its wire on each output
caddr0 addr0 0 10f
caddr1 addr1 0 10f
caddr2 addr2 0 10f
caddr3 addr3 0 10f
cvalid valid 0 10f

* STROBE AFTER VALID
* Bench-only. While read and eval are high, timer charges at 1 V/ns from the moment valid passes 0.9 vdd and
* holds on by itself after that, so a droop of valid cannot take the strobe back. strobe crosses half supply
* when timer passes 0.2 V, 0.2 ns after valid has risen, and the control block stops the run when the read is
* over. eval holds timer at 0 V in the operating point, which would otherwise also allow a charged timer.
vread read 0 0
btimer 0 timer i=v(read)*v(eval)/{vdd}*((v(valid) > 0.9*{vdd}) || (v(timer) > 0.05) ? 1m : 0)
ctimer timer 0 1p
rtimer timer 0 1e9
bstrobe strobe 0 v={vdd}*(0.5+0.5*tanh((v(timer)-0.2)/0.02))

.control
set num_threads=1

* TREE NETS
* Idle level of the grants at levels 1 to 4, in units of vdd. Node j of level L names grants that idle low
* gaL_j and gbL_j, and grants that idle high ganL_j and gbnL_j.
compose idle values 0 1 0 1
* The root's inputs, a side first, and whether they rise (1) or fall (0) when their side arrives
set root_a = y3_0
set root_b = y3_1
let root_rises = 1

* PATTERNS
* Arrival of leaves 0 to 15 in ps after the first at the 100 ps step, and 9999 for a leaf that never arrives.
* The bisection scales every arrival with the difference it tries. The slowest patterns at ss_1v0_m40 come
* first, so a failing step stops early.
compose s4b    values  100  100  100  100  100  100  100  100 9999 9999 9999 9999 9999 9999 9999    0
compose l7_8   values 9999 9999 9999 9999 9999 9999 9999    0  100 9999 9999 9999 9999 9999 9999 9999
compose l15_14 values 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999  100    0
compose l8_0   values  100 9999 9999 9999 9999 9999 9999 9999    0 9999 9999 9999 9999 9999 9999 9999
compose l8_7   values 9999 9999 9999 9999 9999 9999 9999  100    0 9999 9999 9999 9999 9999 9999 9999
compose l14_15 values 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999    0  100
compose s3b    values  100  100  100  100 9999 9999 9999    0 9999 9999 9999 9999 9999 9999 9999 9999
compose s4a    values    0 9999 9999 9999 9999 9999 9999 9999  100  100  100  100  100  100  100  100
compose l0_8   values    0 9999 9999 9999 9999 9999 9999 9999  100 9999 9999 9999 9999 9999 9999 9999
compose s2b    values  100  100 9999    0 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999
compose l1_0   values  100    0 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999
compose s2a    values    0 9999  100  100 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999
compose l0_1   values    0  100 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999 9999
compose s3a    values    0 9999 9999 9999  100  100  100  100 9999 9999 9999 9999 9999 9999 9999 9999
set patterns = ( s4b l7_8 l15_14 l8_0 l8_7 l14_15 s3b s4a l0_8 s2b l1_0 s2a l0_1 s3a )

* RANDOM ORDERS
* Run at the 100 ps step only. Drawn by `python3 benches/orders.py` with its fixed seed.
compose order1 values  500  400    0  150  250  800  400  450 1000  350  550  900  750  300  750  500
compose order2 values  650  250  750  600  250  150  350  400  550    0  600  150  650  600  800  700
compose order3 values  300  400  700    0  850  750  150  800  500  200  450 1000  700  850  150  750
compose order4 values  400  600  200  350  650  550  350  600  650  600  250 1000  400  250  900    0
set orders = ( order1 order2 order3 order4 )

* PROBES
save v(valid) v(addr0) v(addr1) v(addr2) v(addr3) v(strobe) v(timer) v(xtree.$root_a) v(xtree.$root_b)
foreach leaf 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(hit$leaf)
end
foreach level 1 2 3 4
  set polarity = ""
  if idle[$level - 1] > 0
    set polarity = n
  end
  foreach node 0 1 2 3 4 5 6 7
    if $node < 2^(4 - $level)
      save v(xtree.ga{$polarity}{$level}_{$node}) v(xtree.gb{$polarity}{$level}_{$node})
    end
  end
end

* SEARCH STATE
* Vectors made before the first run stay in the const plot, which every run reads. A run writes them back as
* const.NAME, since its own let would make a new vector in its own plot.
let supply = @vdd[dc]
let half = supply / 2
let first = 0.5e-9
let edge = 80e-12
let window = 2e-9
let never = 1
let trial = 100e-12
let low = 0
let high = 100e-12
let halvings = 0
let found = 1
let step = 0
let latency = 0
let setup = 1
let head_start = 1
let misses = 0
let run_end = 0

* SEARCH
* Step 0 runs at 100 ps with the arrivals held 6 ns and a read of 1.2 ns after the strobe, walks the random
* orders too, and gives the latency, the setup and the head start. Later steps run the window alone, bisect the
* difference and stop at their first miss.
stop when v(timer) > 1.4
while found > 0 and halvings < 4
  let const.misses = 0
  set walk = ( $patterns )
  let const.run_end = first + 2.4e-9
  alter vread dc = 0
  if step = 0
    set walk = ( $patterns $orders )
    let const.run_end = first + 6e-9
    alter vread dc = 1
  end

  foreach name $walk
    if misses = 0 or step = 0

      * ARRIVALS
      setplot const
      let arrivals = $name
      let arrived_a = 0
      let arrived_b = 0
      foreach leaf 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let at = arrivals[$leaf]
        let start = never
        if at < 9999
          let start = first + at * 1e-12 * trial / 100e-12
          let arrived_a = arrived_a + ($leaf lt 8)
          let arrived_b = arrived_b + ($leaf gt 7)
        end
        if at = 0
          let winner = $leaf
        end
        alter @vin{$leaf}[pulse] = [ 0 $&supply $&start $&edge $&edge 1 2 ]
      end
      tran 50p $&run_end

      * WINNER'S HIT
      let failed = 0
      if v(hit$&winner)[0] < half and vecmax(v(hit$&winner)) > half
        meas tran hit_at when v(hit$&winner)=$&half rise=1
      else
        let hit_at = first
        let failed = failed + 1
        echo "$name fails: the hit of the winner never rises"
      end
      let until = hit_at + window

      * VALID
      let valid_at = never
      if v(valid)[0] < half and vecmax(v(valid)) > half
        meas tran valid_at when v(valid)=$&half rise=1
      end
      if valid_at > until
        let failed = failed + 1
        if valid_at = never
          echo "$name fails: valid does not rise in the run"
        else
          echo "$name fails: valid misses the window"
        end
      end

      * READ
      let read_at = never
      if step = 0
        if v(strobe)[0] < half and vecmax(v(strobe)) > half
          meas tran read_at when v(strobe)=$&half rise=1
          let outside = 10 * (time lt read_at)
          meas tran level find v(valid) at=$&read_at
          if vecmax(level - v(valid) - outside) > 0.1 * supply
            let failed = failed + 1
            echo "$name fails: valid droops in the read"
          end
        else
          if valid_at < never
            let failed = failed + 1
            echo "$name fails: no read, since valid never reached 0.9 vdd"
          end
        end
      end

      * ADDRESS
      let last_bit = 0
      foreach bit 0 1 2 3
        let high_bit = floor(winner / 2^$bit) % 2
        if high_bit > 0
          let bit_at = never
          if v(addr$bit)[0] < half and vecmax(v(addr$bit)) > half
            meas tran bit_at when v(addr$bit)=$&half rise=1
          end
          if bit_at > until
            let failed = failed + 1
            if bit_at = never
              echo "$name fails: addr$bit does not rise in the run"
            else
              echo "$name fails: addr$bit misses the window"
            end
          end
          if bit_at > last_bit
            let last_bit = bit_at
          end
        else
          if vecmax(v(addr$bit)) > half
            let failed = failed + 1
            echo "$name fails: addr$bit rises"
          end
        end
        if read_at < never
          let sense = 2 * high_bit - 1
          meas tran level find v(addr$bit) at=$&read_at
          if vecmax(sense * (level - v(addr$bit)) - outside) > 0.1 * supply
            let failed = failed + 1
            echo "$name fails: addr$bit moves in the read"
          end
        end
      end

      * SETUP
      * valid less the last bit that must be high, none for leaf 0
      let setup_here = 1
      if last_bit > 0
        let setup_here = valid_at - last_bit
        if valid_at = never or last_bit = never
          let setup_here = -10000e-12
        else
          if setup_here < 0
            let failed = failed + 1
            echo "$name fails: valid crosses before the address"
          end
        end
      end

      * GRANTS
      * Both grants of one node away from idle is a second winner, whatever the address shows. In the read the
      * winner's grant at each level must hold.
      foreach level 1 2 3 4
        let rest = idle[$level - 1] * supply
        set polarity = ""
        if rest > 0
          set polarity = n
        end
        foreach node 0 1 2 3 4 5 6 7
          if $node < 2^(4 - $level)
            let moved_a = vecmax(abs(v(xtree.ga{$polarity}{$level}_{$node}) - rest))
            let moved_b = vecmax(abs(v(xtree.gb{$polarity}{$level}_{$node}) - rest))
            if moved_a > 0.1 * supply and moved_b > 0.1 * supply
              let failed = failed + 1
              echo "$name fails: both grants of node {$level}_{$node} move"
            end
          end
        end
        if read_at < never
          let winner_node = floor(winner / 2^$level)
          set side = a
          if floor(winner / 2^($level - 1)) % 2 > 0
            set side = b
          end
          set grant = xtree.g{$side}{$polarity}{$level}_$&winner_node
          let sense = 1 - 2 * idle[$level - 1]
          meas tran level find v($grant) at=$&read_at
          if vecmax(sense * (level - v($grant)) - outside) > 0.1 * supply
            let failed = failed + 1
            echo "$name fails: $grant moves in the read"
          end
        end
      end

      * LATENCY, SETUP AND HEAD START OF STEP 0
      if step = 0
        let took = 10e-9
        if valid_at < never and last_bit < never
          let took = valid_at - hit_at
          if last_bit > valid_at
            let took = last_bit - hit_at
          end
        end
        if took > latency
          let const.latency = took
        end
        if setup_here < setup
          let const.setup = setup_here
        end
        let took_ns = took * 1e9
        let setup_ps = setup_here * 1e12
        if last_bit > 0
          echo "$name: latency $&took_ns ns, setup $&setup_ps ps"
        else
          echo "$name: latency $&took_ns ns"
        end
      end
      if step = 0 and arrived_a + arrived_b = 9 and (arrived_a = 1 or arrived_b = 1)
        set early = $root_a
        set late = $root_b
        if winner > 7
          set early = $root_b
          set late = $root_a
        end
        set edge = fall
        if root_rises > 0
          set edge = rise
        end
        let sense = 2 * root_rises - 1
        let early_v = sense * (v(xtree.$early) - half)
        let late_v = sense * (v(xtree.$late) - half)
        let lead = -10000e-12
        if early_v[0] < 0 and vecmax(early_v) > 0 and late_v[0] < 0 and vecmax(late_v) > 0
          meas tran early_at when v(xtree.$early)=$&half $edge=1
          meas tran late_at when v(xtree.$late)=$&half $edge=1
          let lead = late_at - early_at
        end
        if lead < head_start
          let const.head_start = lead
        end
      end

      * VERDICT
      if failed > 0
        let const.misses = misses + 1
      end
    end
  end

  * FIGURES OF STEP 0
  if step = 0
    let latency_ns = latency * 1e9
    echo "latency_ns = $&latency_ns"
    let addr_setup_ps = setup * 1e12
    echo "addr_setup_ps = $&addr_setup_ps"
    let head_start_ps = head_start * 1e12
    echo "head_start_ps = $&head_start_ps"
  end

  * NEXT DIFFERENCE
  * A miss at the top of the range moves the range from 0 to 100 ps up to 100 to 200 ps once, and a miss
  * at 200 ps ends the search.
  let next = trial
  if trial < high
    let const.halvings = halvings + 1
    if misses > 0
      let const.low = trial
    else
      let const.high = trial
    end
    let next = (low + high) / 2
  else
    if misses > 0 and high > 150e-12
      let const.found = 0
    end
    if misses > 0 and high < 150e-12
      let const.low = high
      let const.high = 200e-12
      let next = 200e-12
    end
    if misses = 0
      let next = (low + high) / 2
    end
  end
  let const.trial = next
  let const.step = step + 1
end

* RESOLUTION
* The least difference that passed, at most one last halving above the true least
let resolution_ps = 10000
if found > 0
  let resolution_ps = high * 1e12
else
  echo "no arrival difference up to 200 ps passed every pattern"
end
echo "resolution_ps = $&resolution_ps"
.endc
.end
