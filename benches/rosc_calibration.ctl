* STATE
* Every vector of the state is made here, before the first analysis, so that
* it lives in the const plot. A vector made after a tran belongs to that run's
* plot and is lost with it, so the readings' own vectors are made afresh in
* each run's plot instead.
let pass = 0
let pass_limit = 16 + point_count + sweep * (ctrim_top + 1)
let stage = 0
let temperature = low_temperature
let vsupply = supply
let tcode = tc_first
let ccode = ctrim_start
let fresh = 1
let settle = 1
let period = 1 / target
let frequency = 0
let duty = 0
let current = 0
let start = 0
let stop_at = 0
let previous = 0
let periods = 0
let chunks = 0
let settled = 0
let tc_frequency = vector(4) * 0
let tilt_first = 0
let tilt_second = 0
let tc_exact = 0
let tc_clamped = 0
let bit = (ctrim_top + 1) / 2
let base_code = 0
let searched = 0
let searched_code = vector(16) * 0
let searched_frequency = vector(16) * 0
let choose = 0
let best = 0
let best_error = 0
let calibration_runs = 0
let index = 0
let half = supply / 2

* PASSES
* Stages 0 to 3 read the TC, the first code then the second at the low
* temperature and the same at the high one. Stage 4 is the CTRIM search at
* the trim temperature, 5 reads code 0 where the search ends there unread,
* 6 reads the chosen code. Then 7 sweeps every CTRIM code if asked, 8 reads
* the bench's points at the chosen codes, and 9 ends.
dowhile stage < 9

  * NEXT POINT
  let fresh = 0
  let settle = 0
  if stage < 4
    let temperature = low_temperature
    if stage > 1
      let temperature = high_temperature
    end
    let tcode = tc_first
    let fresh = 1
    if (stage = 1) | (stage = 3)
      let tcode = tc_second
      let fresh = 0
    end
    let ccode = ctrim_start
    let settle = 1
  end
  if stage = 4
    let ccode = base_code + bit
    if searched = 0
      let temperature = trim_temperature
      let fresh = 1
      let settle = 1
    end
  end
  if stage = 5
    let ccode = 0
  end
  if stage = 6
    let ccode = best
  end
  if stage = 7
    let ccode = index
  end
  if stage = 8
    let ccode = best
    let vsupply = point_supply[index]
    let settle = 1
    if point_temperature[index] <> temperature
      let temperature = point_temperature[index]
      let fresh = 1
    end
  end

  * APPLY
  * A fresh start ramps the nominal supply, a point at another supply steps
  * to it from the running state
  alter vtcode dc = $&tcode
  alter vccode dc = $&ccode
  delete all
  if fresh = 1
    if vsupply <> supply
      echo "calibration: a point at another temperature must be at the nominal supply"
      quit 1
    end
    alter vstep dc = 0
    option temp = $&temperature
    let start = warmup
    let stop_at = start + 1.4 * period
    stop when time ge $&stop_at
    tran $&tstep $&tstop 0 $&tstep
  else
    let offset = vsupply - supply
    alter vstep dc = $&offset
    let start = time[length(time) - 1]
    let stop_at = start + 1.4 * period
    stop when time ge $&stop_at
    resume
  end

  * READING
  * A period runs from the first edge of either sense after the start to the
  * third, so that both ramps start after the change. A settled reading
  * repeats it until two periods agree within the tolerance.
  let previous = 0
  let periods = 0
  let chunks = 0
  let settled = 0
  dowhile settled = 0
    let edge_first = 0
    let edge_third = 0
    meas tran edge_first when v(clk)=$&half cross=1 td=$&start
    meas tran edge_third when v(clk)=$&half cross=3 td=$&start
    if edge_third > 0
      let period = edge_third - edge_first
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
        let start = edge_third + 0.05 * period
        let stop_at = start + 1.4 * period
      end
    else
      let chunks = chunks + 1
      if chunks > chunk_limit
        echo "calibration: no period of CLK at $&temperature C, TCTRIM $&tcode, CTRIM $&ccode"
        quit 1
      end
      let stop_at = stop_at + 0.25 * period
    end
    if settled = 0
      delete all
      stop when time ge $&stop_at
      resume
    end
  end
  let frequency = 1 / period

  * Duty and supply current over the same period
  let edge_second = 0
  let rise_first = 0
  let charge = 0
  meas tran edge_second when v(clk)=$&half cross=2 td=$&start
  meas tran rise_first when v(clk)=$&half rise=1 td=$&start
  meas tran charge integ i(vvdd) from=$&edge_first to=$&edge_third
  let duty = 100 * (edge_third - edge_second) / period
  if abs(rise_first - edge_first) < 1e-12
    let duty = 100 * (edge_second - edge_first) / period
  end
  let current = -charge / period
  let pass = pass + 1
  echo "calibration reading $&pass: stage $&stage, $&temperature C, $&vsupply V, TCTRIM $&tcode, CTRIM $&ccode"
  print frequency
  print duty
  print current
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

  * TRIMMED PART
  if stage = 6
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
    continue
  end

  * CTRIM SEARCH
  * More capacitance lowers the frequency, so a bit stays set while the
  * frequency is still above the target
  let choose = 0
  let searched_code[searched] = ccode
  let searched_frequency[searched] = frequency
  let searched = searched + 1
  if stage = 5
    let choose = 1
  end
  if stage = 4
    if frequency > target
      let base_code = ccode
    end
    let bit = floor(bit / 2)
    if bit < 1
      let stage = 5
      let index = 0
      dowhile index < searched
        if searched_code[index] = base_code
          let choose = 1
        end
        let index = index + 1
      end
    end
  end

  * The code of every reading closest to the target
  if choose = 1
    let best = searched_code[0]
    let best_error = abs(searched_frequency[0] / target - 1)
    let index = 1
    dowhile index < searched
      if abs(searched_frequency[index] / target - 1) < best_error
        let best = searched_code[index]
        let best_error = abs(searched_frequency[index] / target - 1)
      end
      let index = index + 1
    end
    let stage = 6
  end
end

* RESULT
let tctrim_code = tcode
let ctrim_code = best
print tctrim_code
print ctrim_code
print calibration_runs
print tc_exact
print tc_clamped
