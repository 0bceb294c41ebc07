| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quench delay: avalanche onset to anode > 2.5 V | at most 3 | 1.943 | ns | ss_hot | 1.4 | 1.943 | met |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device, less the corner's VDDH | at most 0.1 | 0.3266 | V | ss_cold | 0.2993 | 0.3266 | missed on the schematic |
