* ROW TEMPERATURE
op
let row_temp = v(temp_sense)
set row_temp = "$&row_temp"
let trim_supply = @vddd[dc]
set trim_supply = "$&trim_supply"

* TRIM SEARCH AT 27 C
* Bisection for the first code whose edge reaches 45 Hz, then the nearer of it and the code
* below (the lower on a tie). An edge of 0 below stands for one not read yet.
option temp=27
set trim_low = 0
set trim_high = 15
set trim_edge_high = 0
set trim_edge_below = 0
repeat 4
  if $trim_low < $trim_high
    let trim_mid = floor(($trim_low + $trim_high) / 2)
    set trim_code = "$&trim_mid"
    .include trim_edge.inc
    * Codes read above the target come in falling order and those below in rising order, so
    * each edge must lie below the last one above and over the last one below.
    if trim_edge >= 45
      if $trim_edge_high > 0
        if trim_edge >= $trim_edge_high
          echo "Error: the trim edges read do not rise with the code"
        end
      end
      set trim_high = "$trim_code"
      set trim_edge_high = "$&trim_edge"
    else
      if $trim_edge_below > 0
        if trim_edge <= $trim_edge_below
          echo "Error: the trim edges read do not rise with the code"
        end
      end
      let trim_next = $trim_code + 1
      set trim_low = "$&trim_next"
      set trim_edge_below = "$&trim_edge"
    end
  end
end
if $trim_low < $trim_high
  echo "Error: the trim bisection did not close"
end
if $trim_edge_high eq 0
  set trim_code = "$trim_high"
  .include trim_edge.inc
  set trim_edge_high = "$&trim_edge"
end

* CHOICE
set trim_code = "$trim_high"
set trim_edge_hz = "$trim_edge_high"
if $trim_low > 0
  if $trim_edge_below >= $trim_edge_high
    echo "Error: the trim edges read do not rise with the code"
  end
  if abs($trim_edge_below - 45) <= abs($trim_edge_high - 45)
    let trim_below = $trim_low - 1
    set trim_code = "$&trim_below"
    set trim_edge_hz = "$trim_edge_below"
  end
end
.include trim_pins.inc
echo "trim_code = $trim_code"
echo "trim_edge_hz = $trim_edge_hz"

* BACK TO THE ROW'S TEMPERATURE
option temp=$row_temp
