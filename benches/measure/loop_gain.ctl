* Differential loop gain by double injection
* Set voltage_plot and current_plot to the two ac plots first. Nodes xp/xn are the forward side of
* the break, yp/yn the return side, and vinjp/vinjn the injecting sources.
* Combine the two injections as T = (Tv Ti - 1) / (Tv + Ti + 2), after Middlebrook.
.control
let tv = -({$voltage_plot}.v(yp) - {$voltage_plot}.v(yn)) / ({$voltage_plot}.v(xp) - {$voltage_plot}.v(xn))
let return_current = {$current_plot}.i(vinjp) - {$current_plot}.i(vinjn)
let ti = return_current / (2 - return_current)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_magnitude = abs(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let points = length(loop_magnitude)
let crossings = 0
let index = 1
while index < points
  if loop_magnitude[index - 1] >= 1 & loop_magnitude[index] < 1
    if crossings = 0
      let fraction = (loop_magnitude[index - 1] - 1) / (loop_magnitude[index - 1] - loop_magnitude[index])
      let crossover = real(frequency[index - 1]) + fraction * real(frequency[index] - frequency[index - 1])
      let crossing_phase = loop_phase[index - 1] + fraction * (loop_phase[index] - loop_phase[index - 1])
    end
    let crossings = crossings + 1
  end
  let index = index + 1
end
let loop_gain_dc = real(loop_gain[0])
echo "loop_gain_dc = $&loop_gain_dc"
let usable = 1
if loop_gain_dc <= 0
  echo "error: the feedback is positive at low frequency"
  let usable = 0
end
if crossings = 0
  echo "error: the loop gain never crosses unity"
  let usable = 0
end
if usable
  let phase_margin = 180 + crossing_phase
  echo "crossover_hz = $&crossover"
  echo "phase_margin_deg = $&phase_margin"
end
.endc
