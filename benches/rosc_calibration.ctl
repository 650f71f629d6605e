* STATE
* Every vector of the state is made here, before the first analysis, so that
* it lives in the const plot. A vector made after a tran belongs to that run's
* plot and is lost with it, so the readings' own vectors are made afresh in
* each run's plot instead.
let pass = 0
let pass_limit = 4 + search_limit + point_count + sweep * (ctrim_top + 1)
let stage = 0
let temperature = low_temperature
let vsupply = supply
let begin = 0
let simulated = 0
let sense = 0
let after = 0
let guard = 0
let running = 0
let level = 0
let reached = 0
let last_edge = 0
let unchanged = 0
let applied = 0
let count = 0
let edge_start = 0
let edge_middle = 0
let tcode = tc_first
let ccode = ctrim_start
let fresh = 1
let settle = 1
let period = 1 / target
let frequency = 0
let duty = 0
let current = 0
let previous = 0
let periods = 0
let chunks = 0
let settled = 0
let tc_frequency = vector(4) * 0
let tilt_first = 0
let tilt_second = 0
let tc_exact = 0
let tc_clamped = 0
let lower = -1
let upper = ctrim_top + 1
let lower_pass = 0
let upper_pass = 0
let lower_frequency = 0
let upper_frequency = 0
let searched = 0
let last_code = 0
let last_frequency = 0
let estimate = 0
let clamps = 0
let bisect = 0
let best = 0
let best_pass = 0
let calibration_runs = 0
let index = 0
let half = supply / 2

* PASSES
* Stages 0 to 3 read the TC, the first code then the second at the low
* temperature and the same at the high one. Stage 4 is the CTRIM search at
* the trim temperature. Then 7 sweeps every CTRIM code if asked, 8 reads
* the bench's points at the chosen codes, and 9 ends.
dowhile stage < 9

  * NEXT POINT
  * Every change of temperature, supply or TC code starts afresh, and only a
  * CTRIM step runs on from the state before
  let fresh = 0
  let settle = 0
  if stage < 4
    let temperature = low_temperature
    if stage > 1
      let temperature = high_temperature
    end
    let tcode = tc_first
    if (stage = 1) | (stage = 3)
      let tcode = tc_second
    end
    let ccode = ctrim_start
    let fresh = 1
    let settle = 1
  end
  if stage = 4
    let ccode = estimate
    if searched = 0
      let ccode = ctrim_start
      let temperature = trim_temperature
      let fresh = 1
      let settle = 1
    end
  end
  if stage = 7
    let ccode = index
  end
  if stage = 8
    let ccode = best
    let vsupply = point_supply[index]
    let temperature = point_temperature[index]
    let fresh = 1
    let settle = 1
  end

  * APPLY
  * A fresh start solves the operating point at the point's supply with both
  * ramps and Q held by the deck's initial conditions, so the block starts
  * with the bias settled, CLK low and ramp 2 rising. A CTRIM step changes
  * the code a short delay after the edge of CLK at which the last reading
  * stopped, once the ramp that tripped there is reset. A group switched off
  * on a charged ramp floats its bottom plate below VSS when the ramp resets,
  * which leaves the frequency off by a few 1e-4 for several periods.
  delete all
  let unchanged = 0
  if fresh = 0
    if ccode = applied
      let unchanged = 1
    end
  end
  if (fresh = 0) & (unchanged = 0)
    let after = last_edge + change_delay
    stop when time ge $&after
    resume
    delete all
  end
  alter vtcode dc = $&tcode
  alter vccode dc = $&ccode
  let applied = ccode
  if fresh = 1
    alter vvdd dc = $&vsupply
    option temp = $&temperature
    let half = vsupply / 2
    let sense = 1
    let after = 0
    let guard = period

    * ngspice drops the breakpoint of a time stop that lies before the time
    * of the paused run before, so the new run pauses after its first step
    * and takes its stops there. A pause at its first point would solve the
    * operating point again on resume.
    stop after 2
    tran $&tstep $&tstop 0 $&tstep
    delete all
    stop when v(clk) > $&half
    stop when time ge $&guard
    resume
    let begin = 0
  else
    let after = time[length(time) - 1]
    let begin = last_edge
  end

  * READING
  * A period runs from the first edge of CLK after the change to the next
  * edge of the same sense. The ramp that runs at a CTRIM step takes the
  * switches' charge and ends at that first edge, and both ramps of the
  * period start after it. The run stops just after each edge, which a stop
  * on the level of CLK finds, and a guard stop every half period counts
  * towards the bound when CLK stands still. A settled reading goes on by
  * half a period at a time, until a period agrees within the tolerance with
  * the one that started an edge before it.
  let previous = 0
  let periods = 0
  let chunks = 0
  let settled = 0
  let count = 0
  let running = fresh

  * A reading at the code that already runs starts at the last edge
  if unchanged = 1
    let count = 1
    let edge_start = last_edge
  end
  dowhile settled = 0
    if running = 0
      delete all
      let guard = time[length(time) - 1] + 0.5 * period
      if sense = 1
        stop when v(clk) > $&half
      else
        stop when v(clk) < $&half
      end
      stop when time ge $&guard
      resume
    end
    let running = 0
    let level = v(clk)[length(time) - 1]
    let reached = 0
    if sense = 1
      if level > half
        let reached = 1
      end
    else
      if level < half
        let reached = 1
      end
    end

    * ngspice's continue leaves an inner loop for the outer one, so both
    * cases are branches
    if reached = 0
      let chunks = chunks + 1
      if chunks > chunk_limit
        echo "calibration: no period of CLK at $&temperature C, TCTRIM $&tcode, CTRIM $&ccode"
        quit 1
      end
    else
      if sense = 1
        meas tran edge_time when v(clk)=$&half rise=1 td=$&after
      else
        meas tran edge_time when v(clk)=$&half fall=1 td=$&after
      end
      let after = time[length(time) - 1]
      let last_edge = edge_time
      let count = count + 1
      if count = 1
        let edge_start = edge_time
      end
      if count = 2
        let edge_middle = edge_time
      end
      if count > 2
        let period = edge_time - edge_start
        let duty = 100 * (edge_time - edge_middle) / period
        if sense = 1
          let duty = 100 * (edge_middle - edge_start) / period
        end
        meas tran charge integ i(vvdd) from=$&edge_start to=$&edge_time
        let current = -charge / period
        let periods = periods + 1
        let settled = 1
        if settle = 1
          let settled = 0
          if previous > 0
            if abs(period / previous - 1) < tolerance
              let settled = 1
            end
          end
        end
        if settled = 0
          if periods >= reading_limit
            echo "calibration: the period did not settle in $&reading_limit periods at $&temperature C, TCTRIM $&tcode, CTRIM $&ccode"
            quit 1
          end
          let previous = period
          let edge_start = edge_middle
          let edge_middle = edge_time
        end
      end
      let sense = 1 - sense
    end
  end
  let frequency = 1 / period
  let pass = pass + 1
  echo "calibration reading $&pass: stage $&stage, $&temperature C, $&vsupply V, TCTRIM $&tcode, CTRIM $&ccode"
  print frequency
  print duty
  print current

  * Cost of the reading, for benches/benchmark.sh
  let simulated = time[length(time) - 1] - begin
  echo "calibration cost: $&simulated s simulated"
  rusage time tranpoints rejected
  if pass > pass_limit
    echo "calibration: more than $&pass_limit readings"
    quit 1
  end

  * TC CODE
  * The code that makes the two temperatures' frequencies equal, from the
  * change of their log ratio between the two codes
  if stage < 4
    let tc_frequency[stage] = frequency
    if stage = 3
      let tilt_first = ln(tc_frequency[2] / tc_frequency[0])
      let tilt_second = ln(tc_frequency[3] / tc_frequency[1])
      if tilt_second = tilt_first
        echo "calibration: the TC code does not move the frequency's TC"
        quit 1
      end
      let tc_exact = tc_first - tilt_first * (tc_second - tc_first) / (tilt_second - tilt_first)
      let tcode = floor(tc_exact + 0.5)
      if tcode < 0
        echo "calibration: TC code clamped to 0 from $&tc_exact"
        let tcode = 0
        let tc_clamped = 1
      end
      if tcode > tc_top
        echo "calibration: TC code clamped to $&tc_top from $&tc_exact"
        let tcode = tc_top
        let tc_clamped = 1
      end
    end
    let stage = stage + 1
    continue
  end

  * POINTS
  if stage = 8
    let index = index + 1
    if index >= point_count
      let stage = 9
    end
    continue
  end

  * SWEEP
  if stage = 7
    let index = index + 1
    if index > ctrim_top
      let index = 0
      let stage = 8
      if point_count = 0
        let stage = 9
      end
    end
    continue
  end

  * CTRIM SEARCH
  * More capacitance lowers the frequency. The search keeps the closest code
  * above the target in lower and the closest below it in upper, where -1
  * and ctrim_top + 1 stand for the ends before they are read, and ends when
  * the two are neighbours. The next code is where the line through the last
  * two readings of the period against the code meets the target period,
  * since the period grows in step with the capacitance. The first step has
  * one reading and takes the period in proportion to the units connected,
  * the base included. An estimate past an end that has been read, two
  * readings that agree within the settling tolerance or two steps in a row
  * that were rounded onto an end make the step bisect the interval instead.
  let searched = searched + 1
  if frequency > target
    let lower = ccode
    let lower_pass = pass
    let lower_frequency = frequency
  else
    let upper = ccode
    let upper_pass = pass
    let upper_frequency = frequency
  end
  if (upper - lower) > 1
    if searched >= search_limit
      echo "calibration: the CTRIM search did not end in $&search_limit readings"
      quit 1
    end
    let bisect = 0
    if searched = 1
      let estimate = (ctrim_offset + ccode) * frequency / target - ctrim_offset
    else
      if abs(frequency / last_frequency - 1) < tolerance
        let bisect = 1
      else
        let estimate = last_code + (1 / target - 1 / last_frequency) * (ccode - last_code) / (1 / frequency - 1 / last_frequency)
      end
    end
    if (estimate <= lower) & (lower >= 0)
      let bisect = 1
    end
    if (estimate >= upper) & (upper <= ctrim_top)
      let bisect = 1
    end
    if clamps >= 2
      let bisect = 1
    end
    if bisect = 1
      let estimate = (lower + upper) / 2
    end
    let estimate = floor(estimate + 0.5)
    let clamps = clamps + 1
    if estimate <= lower
      let estimate = lower + 1
    else
      if estimate >= upper
        let estimate = upper - 1
      else
        let clamps = 0
      end
    end
    let last_code = ccode
    let last_frequency = frequency
    continue
  end

  * The read neighbour closer to the target is the trimmed part
  let best = upper
  let best_pass = upper_pass
  if lower >= 0
    let best = lower
    let best_pass = lower_pass
    if upper <= ctrim_top
      if abs(upper_frequency / target - 1) < abs(lower_frequency / target - 1)
        let best = upper
        let best_pass = upper_pass
      end
    end
  end
  let calibration_runs = pass
  let index = 0
  let stage = 8
  if sweep = 1
    let stage = 7
  end
  if stage = 8
    if point_count = 0
      let stage = 9
    end
  end
end

* RESULT
let tctrim_code = tcode
let ctrim_code = best
let trimmed_reading = best_pass
print tctrim_code
print ctrim_code
print trimmed_reading
print calibration_runs
print tc_exact
print tc_clamped
