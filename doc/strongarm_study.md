# strongarm offset prediction study

Written by `benches/strongarm/study.tcl` (`make strongarm-study`) at commit bca51a9be0c19b33a2bb4cad010a946240b877e8, started 2026-12-26 07:48 UTC. Each of seeds 1 to 300 runs one schematic deck at tt that holds every size below, so the sizes draw their mismatch from different instance positions. One `op` reads the threshold shift of every device, and the offset bench's search then finds each cell's offset. The prediction uses the sensitivities from sources in series with the gates and the Pelgrom fit of the same tool (A_n = 8.875 mV·µm, A_p = 12.067 mV·µm, kit 8.2 and 12.0).

| Size | Ni, Nn, Np, Nt | Predicted (mV) | σ, 300 samples (mV) | Ratio | Within 10% | σ of seeds 1–100, 101–200, 201–300 (mV) | σ predicted from each sample's shifts (mV) | Sample by sample: RMS difference, slope |
|---|---|---|---|---|---|---|---|---|
| committed | 2, 2, 2, 4 | 9.055 | 9.748 | 1.076 | met | 10.64, 9.25, 9.32 | 9.511 | 2.6%, 1.0248 |
| ni4 | 4, 2, 2, 4 | 6.432 | 6.076 | 0.945 | met | 6.15, 6.29, 5.79 | 5.939 | 2.6%, 1.0230 |

The input pair's drawn threshold difference in the same samples:

| Size | σ drawn (mV) | Fit (mV) | Drawn over fit | Kit (mV) | Drawn over kit |
|---|---|---|---|---|---|
| committed | 9.116 | 8.875 | 1.027 | 8.200 | 1.112 |
| ni4 | 5.835 | 6.276 | 0.930 | 5.798 | 1.006 |

Sensitivities in mV of offset per mV of threshold shift, from a 5 mV source in series with the gate (gate) and from a 5 mV change of the kit's `delvto` on the same device (threshold):

| Device | committed, gate | committed, threshold | ni4, gate | ni4, threshold |
|---|---|---|---|---|
| `xtail` | 0.0000 | -0.0001 | 0.0001 | 0.0000 |
| `xinp` | 1.0001 | 1.0220 | 1.0000 | 1.0206 |
| `xinq` | -1.0000 | -1.0221 | -1.0000 | -1.0205 |
| `xnlp` | 0.0844 | 0.0884 | 0.1143 | 0.1195 |
| `xnlq` | -0.0843 | -0.0884 | -0.1143 | -0.1194 |
| `xplp` | 0.1315 | 0.1404 | 0.0761 | 0.0822 |
| `xplq` | -0.1315 | -0.1404 | -0.0760 | -0.0821 |
| `xrsp` | 0.0079 | 0.0077 | 0.0068 | 0.0067 |
| `xrsq` | -0.0078 | -0.0078 | -0.0067 | -0.0066 |
| `xrsxp` | 0.0153 | 0.0145 | 0.0135 | 0.0129 |
| `xrsxq` | -0.0152 | -0.0145 | -0.0134 | -0.0128 |
| `xbufpp` | 0.0143 | 0.0150 | 0.0124 | 0.0130 |
| `xbufnp` | 0.0001 | 0.0001 | -0.0001 | -0.0002 |
| `xbufpq` | -0.0142 | -0.0150 | -0.0123 | -0.0129 |
| `xbufnq` | -0.0001 | -0.0001 | 0.0002 | 0.0002 |
