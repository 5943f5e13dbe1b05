# "snr" is no binding row of the specification
snr: {runs: [runs/x]}
