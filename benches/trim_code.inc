* trim_code.inc: .control lines that choose the code for a whole-circuit bench and leave it on the
* code sources, with the vectors of benches/trim_search.inc (trim_code, trim_v0..4) in const.
* The code given by benches/whole_circuit.py (vtrimcode, from the core's search at 1.2 V and
* 27 C) is held; at -1, a plain run of the deck searches it in tester mode on the whole circuit.
setplot const
* the source's dc can read a whole number plus 1e-15 (6 read so), so it is rounded before use
let trim_raw = @vtrimcode[dc]
let trim_given = floor(trim_raw + 0.5)
if trim_raw < 0
.include benches/trim_tester_mode.inc
else
  if trim_given > 31 | abs(trim_raw - trim_given) > 1e-6
    echo Error: the given trim code $&trim_raw is not one of 0 to 31
    quit
  end
  let trim_code = trim_given
  let trim_v0 = 1.2 * (trim_code - 2 * floor(trim_code / 2))
  let trim_v1 = 1.2 * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
  let trim_v2 = 1.2 * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
  let trim_v3 = 1.2 * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
  let trim_v4 = 1.2 * floor(trim_code / 16)
  echo code given: $&trim_code
end
