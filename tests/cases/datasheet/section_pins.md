| pin | direction | level |
|---|---|---|
| ref_in | in | 50 ohm, sine |
| outp, outn | out | CML, 10 GHz |
