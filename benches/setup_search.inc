* DATA SOURCE
* One data edge, inverted by the driver, before the clock edge under test. The edge one period
* earlier stores the opposite value. The deck sets data_rise and rep_setup for its edge.
* The netlist places the edge data_off early, and the search moves it with alter from a vector,
* which keeps the times in full precision. alterparam would need a reset, which reloads the
* circuit and the kit's models at every point.
.param data_off = {100p*time_scale}
.param test_edge = {first_edge + period}
.param src_start = {data_rise > 0.5 ? supply : 0}
vd_src d_src 0 pwl(0 {src_start} {test_edge - data_off - slew/2} {src_start}
+ {test_edge - data_off + slew/2} {supply - src_start})

.csparam edge_time = {test_edge}
.csparam slew_time = {slew}
.csparam start_level = {src_start}
.csparam end_level = {supply - src_start}
.csparam vdd_level = {supply}
.csparam scale = {time_scale}
.csparam rising = {data_rise}
.csparam rep_setup = {rep_setup}
.csparam rep_clk_dummies = {clk_dummies}
.csparam rep_d_dummies = {d_dummies}

.control
set num_threads=1

* SEARCH LIMITS
* Offsets are those of the ideal sources. The coarse sweep runs from early to late data and
* stops at the first point past the minimum that does not capture. Two zoom levels halve the
* step around the best captured point, and the vertex of a parabola through the best point and
* its neighbours at fit_step gives the offset of least D-Q delay. A point that does not capture
* only bounds the search.
* Away from the design point's supply the setup can grow to near a quarter period, the lead of
* the lowest-supply check, so the sweep starts at the earliest data that the window of t_d
* allows (a third of a period before the edge, less one slew) and keeps its count of points.
let coarse_points = 25
let coarse_first = 320p
let coarse_step = 20p
if scale ne 1
  let coarse_first = 1n*scale - slew_time
  let coarse_step = (coarse_first + 160p*scale)/(coarse_points - 1)
end
let zoom_levels = 2
let fit_step = 2.5p*scale
let run_limit = coarse_points + 2*zoom_levels + 3
let vhalf = vdd_level/2

* TIMES
let stop = 4.8n*scale
let step_limit = 5p*scale
let old_sample = 3.4n*scale
let late_sample = 4.7n*scale
let clk_from = 3n*scale
let clk_to = 4n*scale
let d_from = 2.5n*scale
let d_to = 4.5n*scale
let q_from = 3.5n*scale

* STATE
* Every vector is made here, before the first run, so that it lives in the const plot and keeps
* its value across runs.
let off = coarse_first
* phase 0 coarse sweep, 1 zoom, 2 neighbours for the parabola, 3 run at the vertex
let phase = 0
let runs = 0
let level = 0
let step = 0
let side = 0
let captured = 0
let dq = 0
let setup_pin = 0
let found = 0
let best_off = 0
let best_dq = 1
let centre = 0
let centre_dq = 0
let dq_minus = 0
let dq_plus = 0
let cap_minus = 0
let cap_plus = 0
let curve = 0
let setup = 0
let tolerance = 0
let ratio = 0

* corners of vd_src, times and levels in pairs
let wave = vector(6)
let wave[0] = 0
let wave[1] = start_level
let wave[3] = start_level
let wave[5] = end_level

if rep_clk_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the clock driver"
  quit 1
end
if rep_d_dummies > 4.5
  echo "Error: the bench holds at most 4 dummy inverters on the data driver"
  quit 1
end

while runs < run_limit
  let wave[2] = edge_time - off - slew_time/2
  let wave[4] = edge_time - off + slew_time/2
  alter @vd_src[pwl] = wave
  tran $&step_limit $&stop

  * CAPTURE AND DELAYS
  meas tran q_before find v(q) at=$&old_sample
  meas tran q_late find v(q) at=$&late_sample
  meas tran t_clk when v(clk)=$&vhalf rise=1 from=$&clk_from to=$&clk_to
  meas tran t_d when v(d)=$&vhalf cross=1 from=$&d_from to=$&d_to
  if abs(q_before - vdd_level*(1 - rising)) > vhalf
    echo "Error: the edge before the one under test did not store the opposite value"
    quit 1
  end
  let captured = 0
  if abs(q_late - vdd_level*rising) < vhalf
    let captured = 1
  end
  if captured
    meas tran t_q when v(q)=$&vhalf cross=1 from=$&q_from to=$&late_sample
    let dq = t_q - t_d
    let setup_pin = t_clk - t_d
  end
  echo "NS rising=$&rising phase=$&phase off=$&off captured=$&captured"
  if captured
    echo "NS dq=$&dq setup=$&setup_pin"
  end
  let runs = runs + 1

  * BEST POINT
  if captured
    if dq < best_dq
      let best_dq = dq
      let best_off = off
      let found = 1
    end
  end

  * NEXT POINT
  if phase = 0
    * coarse sweep
    let off = coarse_first - runs*coarse_step
    if captured = 0
      if found
        let phase = 1
      end
    end
    if runs = coarse_points
      let phase = 1
    end
    if phase = 1
      if found = 0
        echo "Error: no point of the coarse sweep captured"
        quit 1
      end
      if best_off > coarse_first - coarse_step/2
        echo "Error: the least D-Q delay lies at the earliest data of the sweep"
        quit 1
      end
      if best_off < coarse_first - (coarse_points - 1.5)*coarse_step
        echo "Error: the least D-Q delay lies at the latest data of the sweep, which every point captured"
        quit 1
      end
      let level = 1
      let step = coarse_step/2
      let centre = best_off
      let centre_dq = best_dq
      let side = -1
      let off = centre - step
    end
  else
    if phase = 1
      * halving zoom around the best point
      if side < 0
        let side = 1
        let off = centre + step
      else
        let centre = best_off
        let centre_dq = best_dq
        let level = level + 1
        let side = -1
        if level > zoom_levels
          let phase = 2
          let step = fit_step
        else
          let step = step/2
        end
        let off = centre - step
      end
    else
      if phase = 2
        * neighbours for the parabola, whose vertex is kept inside the last zoom bracket
        if side < 0
          let dq_minus = dq
          let cap_minus = captured
          let side = 1
          let off = centre + step
        else
          let dq_plus = dq
          let cap_plus = captured
          let phase = 3
          let off = centre
          if cap_minus
            if cap_plus
              let curve = dq_minus + dq_plus - 2*centre_dq
              if curve > 0
                let off = centre + step*(dq_minus - dq_plus)/(2*curve)
              end
            end
          end
          let off = max(off, centre - 2*step)
          let off = min(off, centre + 2*step)
        end
      else
        * run at the vertex, which gives the pin setup
        if captured = 0
          echo "Error: the point of least D-Q delay did not capture"
          quit 1
        end
        let setup = setup_pin
        break
      end
    end
  end
end
if phase < 3
  echo "Error: the search did not finish within its count of runs"
  quit 1
end

* RESULTS
let tolerance = max(0.05*abs(rep_setup), 2p*scale)
let ratio = abs(setup - rep_setup)/tolerance
if rising
  echo "setup_rise_direct = $&setup"
  echo "setup_rise_err_ratio = $&ratio"
else
  echo "setup_fall_direct = $&setup"
  echo "setup_fall_err_ratio = $&ratio"
end
.endc
