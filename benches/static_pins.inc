* Settle switches and a fixed trim code, all through standard cells
* The deck sets settle_level (1 releases the switches), trim_code and half (0 or 1)

v_trim3 trim3_in 0 {dvdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
v_trim2 trim2_in 0 {dvdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
v_trim1 trim1_in 0 {dvdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
v_trim0 trim0_in 0 {dvdd * (trim_code - 2 * floor(trim_code / 2))}
v_half half_in 0 {dvdd * half}
v_settle settle_in 0 {dvdd * settle_level}
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1
x_trim3 trim3 trim3_in dvdd 0 sg13g2_buf_1
x_trim2 trim2 trim2_in dvdd 0 sg13g2_buf_1
x_trim1 trim1 trim1_in dvdd 0 sg13g2_buf_1
x_trim0 trim0 trim0_in dvdd 0 sg13g2_buf_1
x_half half half_in dvdd 0 sg13g2_buf_1
