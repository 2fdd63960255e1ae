* TRIM PINS FROM trim_code
let trim_bit0 = ($trim_code % 2) * $trim_supply
let trim_bit1 = (floor($trim_code / 2) % 2) * $trim_supply
let trim_bit2 = (floor($trim_code / 4) % 2) * $trim_supply
let trim_bit3 = (floor($trim_code / 8) % 2) * $trim_supply
alter vt0 dc = $&trim_bit0
alter vt1 dc = $&trim_bit1
alter vt2 dc = $&trim_bit2
alter vt3 dc = $&trim_bit3
