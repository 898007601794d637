alter vbit2 dc = {{ code // 4 % 2 }}
alter vbit1 dc = {{ code // 2 % 2 }}
alter vbit0 dc = {{ code % 2 }}
