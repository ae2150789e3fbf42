# Test sheet

Run: {{label}}. Netlist: {{netlist tetlo}}.

| Band | vtune | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | 0.2 | {{corners osc band_0_vtune_0.2 freq_ghz 4}} |

Tail: {{corners ccnf - suppression_t_db 3 noted}}

{{notes ccnf}}

Error {{fig model tt error_pct 2}} %, status {{status model_agreement}}, core {{status core_negative_resistance}}.

Area {{report tetlo_core tetlo_core.area_um2 5}} um2, {{check tetlo_core lvs tetlo_core}}, verdict {{verdict tetlo}}.

Model at {{modelcorners}}.

{{points block}}

{{points gain}}

{{results}}
