* TRIM CODE
* The untrimmed code unless the run sets trim_code. Each bit follows the supply through 1 kOhm, so the
* code holds from rest.
.param trim_code=27
.csparam trim_code_c = {trim_code}
etrim0 trim0_drive 0 vdd 0 {floor(trim_code / 1) - 2 * floor(trim_code / 2)}
etrim1 trim1_drive 0 vdd 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
etrim2 trim2_drive 0 vdd 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
etrim3 trim3_drive 0 vdd 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
etrim4 trim4_drive 0 vdd 0 {floor(trim_code / 16) - 2 * floor(trim_code / 32)}
etrim5 trim5_drive 0 vdd 0 {floor(trim_code / 32) - 2 * floor(trim_code / 64)}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k
