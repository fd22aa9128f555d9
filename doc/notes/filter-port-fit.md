# Filter bench against a file of the mixed bias

## What failed
With the parameter files that `make model-params` wrote on the mixed bias, the filter bench at ff missed its own row filter_params_current: R3 came out at 1.539 kohm against the file's 1.558 kohm, 1.19% off, where the row allows 1% (`signoff sim signoff/rambist.toml filter --corner ff --samples 0`). tt and ss were within 0.04%.

## Cause
The bench took the oscillator's vctrl port as the file's C3 less the C3 fitted to the filter without the port. At ff the fitted C3 of the loaded filter is not the bare one plus the port: the model bench measured a port of 139.4 fF, while the subtraction gave 119.4 fF. The fit of R3 and C3 to the response at vctrl (8.5% fit error at ff) moved with that port, so R3 came out low.

## Fix
The bench now runs the filter once more with the port from the subtraction and scales the port by one secant step so that the fitted C3 equals the file's. The port then comes out at 138.8, 140.1 and 141.5 fF at tt, ss and ff, within 2 fF of the model bench's, and R1, C1, C2 and R3 lie within 0.001, 0.0005 and 0.11% of the files (CI run of e2b3244). With the R1 fault's patch applied to a copy the bench at ss still gives 15.8 deg and 1.59 MHz, 88% off the file. The bench takes one more AC run of about a second.
