* Trim pins

* set the code as the pins read it, 0 to 7 with bit 0 on trim0
* Its value is two's complement, so 1 to 3 raise VREF by that many steps and 4 to 7 lower it by 4 to 1.
.param trim = 0
vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim2 trim2 0 {vdd * floor(trim / 4)}
