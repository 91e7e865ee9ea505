* trim.inc: the trim code on fouref's pins trim0 .. trim2, static as from the chip's fuses
* trim is the 3-bit code as the pins read it, 0 to 7 (bit 0 on trim0); the default 0 is the untrimmed R3.
* The code's value is two's complement: 1, 2, 3 raise VREF by 1, 2, 3 steps, 4 .. 7 lower it by 4 .. 1.
.param trim = 0
vtrim0 trim0 0 {vdd * (trim - 2 * floor(trim / 2))}
vtrim1 trim1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim2 trim2 0 {vdd * floor(trim / 4)}
