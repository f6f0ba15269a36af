* hold_code.inc: after a `reset` (which puts every source back to the deck's own values), set the
* code sources again to the code that benches/trim_search.inc found (its vectors trim_v0..4).
* .control lines; include after the reset.
alter vcode0 dc = $&trim_v0
alter vcode1 dc = $&trim_v1
alter vcode2 dc = $&trim_v2
alter vcode3 dc = $&trim_v3
alter vcode4 dc = $&trim_v4
echo code held: $&trim_code
