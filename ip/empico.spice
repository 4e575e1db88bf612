.subckt empico vdd vss ipd trim0 trim1 trim2 trim3 trim4 trim5 en fout
xmirror vdd vss ipd en iramp empico_mirror
xcore vdd vss iramp kick trim0 trim1 trim2 trim3 trim4 trim5 en q qb empico_core
xkick vdd vss kick empico_kick
xbuffer vdd vss q fout empico_buffer

* estimated wire loads between blocks
cwire_iramp iramp vss 10f
cwire_kick kick vss 3f
cwire_q q vss 2f
.ends empico
