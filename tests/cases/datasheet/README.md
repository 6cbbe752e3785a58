# aegsampler

aegsampler is a differential track-and-hold in front of a 5-bit ADC, trimmed by a 4-bit code.

## Ports

| pin | direction | level |
|---|---|---|
| inp, inn | analog in | 200 mVpp differential |
| trim[3:0] | static in | 0 or vddl |

## Blocks

Not read by the datasheet.
