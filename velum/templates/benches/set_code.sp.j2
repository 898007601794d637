alterparam bit2 = {{ code // 4 % 2 }}
alterparam bit1 = {{ code // 2 % 2 }}
alterparam bit0 = {{ code % 2 }}
reset
