return [spevra::core {name gm_replica units 1 tail_units 5 diode 1 rail rrep well rail}]
