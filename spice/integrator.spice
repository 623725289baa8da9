* integrator core

.subckt integrator inp inn sum out trim4 trim3 trim2 trim1 trim0 cal nb vdd vss
xamp inp inn out la lb nb vdd vss opamp
xdac trim4 trim3 trim2 trim1 trim0 la lb nb cal vdd vss trim_dac

* cint, 100 synapse unit cells with the top plate (c0) on sum
xcint0 sum out cap_cmim w=2.53u l=2.53u
xcint1 sum out cap_cmim w=2.53u l=2.53u
xcint2 sum out cap_cmim w=2.53u l=2.53u
xcint3 sum out cap_cmim w=2.53u l=2.53u
xcint4 sum out cap_cmim w=2.53u l=2.53u
xcint5 sum out cap_cmim w=2.53u l=2.53u
xcint6 sum out cap_cmim w=2.53u l=2.53u
xcint7 sum out cap_cmim w=2.53u l=2.53u
xcint8 sum out cap_cmim w=2.53u l=2.53u
xcint9 sum out cap_cmim w=2.53u l=2.53u
xcint10 sum out cap_cmim w=2.53u l=2.53u
xcint11 sum out cap_cmim w=2.53u l=2.53u
xcint12 sum out cap_cmim w=2.53u l=2.53u
xcint13 sum out cap_cmim w=2.53u l=2.53u
xcint14 sum out cap_cmim w=2.53u l=2.53u
xcint15 sum out cap_cmim w=2.53u l=2.53u
xcint16 sum out cap_cmim w=2.53u l=2.53u
xcint17 sum out cap_cmim w=2.53u l=2.53u
xcint18 sum out cap_cmim w=2.53u l=2.53u
xcint19 sum out cap_cmim w=2.53u l=2.53u
xcint20 sum out cap_cmim w=2.53u l=2.53u
xcint21 sum out cap_cmim w=2.53u l=2.53u
xcint22 sum out cap_cmim w=2.53u l=2.53u
xcint23 sum out cap_cmim w=2.53u l=2.53u
xcint24 sum out cap_cmim w=2.53u l=2.53u
xcint25 sum out cap_cmim w=2.53u l=2.53u
xcint26 sum out cap_cmim w=2.53u l=2.53u
xcint27 sum out cap_cmim w=2.53u l=2.53u
xcint28 sum out cap_cmim w=2.53u l=2.53u
xcint29 sum out cap_cmim w=2.53u l=2.53u
xcint30 sum out cap_cmim w=2.53u l=2.53u
xcint31 sum out cap_cmim w=2.53u l=2.53u
xcint32 sum out cap_cmim w=2.53u l=2.53u
xcint33 sum out cap_cmim w=2.53u l=2.53u
xcint34 sum out cap_cmim w=2.53u l=2.53u
xcint35 sum out cap_cmim w=2.53u l=2.53u
xcint36 sum out cap_cmim w=2.53u l=2.53u
xcint37 sum out cap_cmim w=2.53u l=2.53u
xcint38 sum out cap_cmim w=2.53u l=2.53u
xcint39 sum out cap_cmim w=2.53u l=2.53u
xcint40 sum out cap_cmim w=2.53u l=2.53u
xcint41 sum out cap_cmim w=2.53u l=2.53u
xcint42 sum out cap_cmim w=2.53u l=2.53u
xcint43 sum out cap_cmim w=2.53u l=2.53u
xcint44 sum out cap_cmim w=2.53u l=2.53u
xcint45 sum out cap_cmim w=2.53u l=2.53u
xcint46 sum out cap_cmim w=2.53u l=2.53u
xcint47 sum out cap_cmim w=2.53u l=2.53u
xcint48 sum out cap_cmim w=2.53u l=2.53u
xcint49 sum out cap_cmim w=2.53u l=2.53u
xcint50 sum out cap_cmim w=2.53u l=2.53u
xcint51 sum out cap_cmim w=2.53u l=2.53u
xcint52 sum out cap_cmim w=2.53u l=2.53u
xcint53 sum out cap_cmim w=2.53u l=2.53u
xcint54 sum out cap_cmim w=2.53u l=2.53u
xcint55 sum out cap_cmim w=2.53u l=2.53u
xcint56 sum out cap_cmim w=2.53u l=2.53u
xcint57 sum out cap_cmim w=2.53u l=2.53u
xcint58 sum out cap_cmim w=2.53u l=2.53u
xcint59 sum out cap_cmim w=2.53u l=2.53u
xcint60 sum out cap_cmim w=2.53u l=2.53u
xcint61 sum out cap_cmim w=2.53u l=2.53u
xcint62 sum out cap_cmim w=2.53u l=2.53u
xcint63 sum out cap_cmim w=2.53u l=2.53u
xcint64 sum out cap_cmim w=2.53u l=2.53u
xcint65 sum out cap_cmim w=2.53u l=2.53u
xcint66 sum out cap_cmim w=2.53u l=2.53u
xcint67 sum out cap_cmim w=2.53u l=2.53u
xcint68 sum out cap_cmim w=2.53u l=2.53u
xcint69 sum out cap_cmim w=2.53u l=2.53u
xcint70 sum out cap_cmim w=2.53u l=2.53u
xcint71 sum out cap_cmim w=2.53u l=2.53u
xcint72 sum out cap_cmim w=2.53u l=2.53u
xcint73 sum out cap_cmim w=2.53u l=2.53u
xcint74 sum out cap_cmim w=2.53u l=2.53u
xcint75 sum out cap_cmim w=2.53u l=2.53u
xcint76 sum out cap_cmim w=2.53u l=2.53u
xcint77 sum out cap_cmim w=2.53u l=2.53u
xcint78 sum out cap_cmim w=2.53u l=2.53u
xcint79 sum out cap_cmim w=2.53u l=2.53u
xcint80 sum out cap_cmim w=2.53u l=2.53u
xcint81 sum out cap_cmim w=2.53u l=2.53u
xcint82 sum out cap_cmim w=2.53u l=2.53u
xcint83 sum out cap_cmim w=2.53u l=2.53u
xcint84 sum out cap_cmim w=2.53u l=2.53u
xcint85 sum out cap_cmim w=2.53u l=2.53u
xcint86 sum out cap_cmim w=2.53u l=2.53u
xcint87 sum out cap_cmim w=2.53u l=2.53u
xcint88 sum out cap_cmim w=2.53u l=2.53u
xcint89 sum out cap_cmim w=2.53u l=2.53u
xcint90 sum out cap_cmim w=2.53u l=2.53u
xcint91 sum out cap_cmim w=2.53u l=2.53u
xcint92 sum out cap_cmim w=2.53u l=2.53u
xcint93 sum out cap_cmim w=2.53u l=2.53u
xcint94 sum out cap_cmim w=2.53u l=2.53u
xcint95 sum out cap_cmim w=2.53u l=2.53u
xcint96 sum out cap_cmim w=2.53u l=2.53u
xcint97 sum out cap_cmim w=2.53u l=2.53u
xcint98 sum out cap_cmim w=2.53u l=2.53u
xcint99 sum out cap_cmim w=2.53u l=2.53u
.ends
