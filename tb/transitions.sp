transitions: code steps, EN low pulses and tuning steps while running at a setting
.include ../ip/vco.sp
.include fixture.sp

* event 1 to 4: code 3 to 4, 4 to 3, 0 to 7, 7 to 0 at the setting's VTUNE
* event 5 and 6: EN low for 30 ns and 300 ns at the setting
* event 7 and 8: VTUNE source 0.3 to 0.9 V and back at the setting's code
.param code=4 vtune=0.6 event=1

* signoff checks that {code}, {vtune} and {event} appear as written, so the expressions use copies
.param setting_code={code} setting_tune={vtune} kind={event}
.param reference=1 event_at=200n
.param code_from={kind==1 ? 3 : kind==2 ? 4 : kind==3 ? 0 : kind==4 ? 7 : setting_code}
.param code_to={kind==1 ? 4 : kind==2 ? 3 : kind==3 ? 7 : kind==4 ? 0 : setting_code}
.param tune_from={kind==7 ? 0.3 : kind==8 ? 0.9 : setting_tune}
.param tune_to={kind==7 ? 0.9 : kind==8 ? 0.3 : setting_tune}
.param en_low={kind==5 ? 30n : kind==6 ? 300n : 0}
.param after={kind==5 || kind==6 ? 2u : kind==7 || kind==8 ? 1u : 600n}

* the reference run holds the new state throughout and is as long as the event run, so the
* slow drift of the source after the operating point is the same in both
.param code_start={reference ? code_to : code_from}
.param tune_start={reference ? tune_to : tune_from}
.param en_dip={reference || en_low == 0 ? 0 : 1}
.param en_width={max(en_low, 1n)}
.param record_stop={event_at + en_low + after}

.param start2={floor(code_start/4)} start1={floor(code_start/2)-2*floor(code_start/4)}
+ start0={code_start-2*floor(code_start/2)}
.param to2={floor(code_to/4)} to1={floor(code_to/2)-2*floor(code_to/4)} to0={code_to-2*floor(code_to/2)}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vreference reference_on 0 1
ven en_drive 0 pwl(0 {vdd} {event_at} {vdd} {event_at+100p} {vdd*(1-en_dip)}
+ {event_at+en_width} {vdd*(1-en_dip)} {event_at+en_width+100p} {vdd})
vcode2 code2_drive 0 pwl(0 {start2*vdd} {event_at} {start2*vdd} {event_at+100p} {to2*vdd})
vcode1 code1_drive 0 pwl(0 {start1*vdd} {event_at} {start1*vdd} {event_at+100p} {to1*vdd})
vcode0 code0_drive 0 pwl(0 {start0*vdd} {event_at} {start0*vdd} {event_at+100p} {to0*vdd})
vtune vtune_source 0 pwl(0 {tune_start} {event_at} {tune_start} {event_at+100p} {tune_to})

* the control section reads the stop time back as @vstop[dc]
vstop stop_time 0 {record_stop}

xbench en_drive code2_drive code1_drive code0_drive vtune_source reference_on out vdd vdd_load 0 jqr_bench

* one ring node held low for the operating point breaks the ring's symmetry
.ic v(xbench.xdut.tap)=0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en_drive) v(code2_drive) v(code1_drive) v(code0_drive) v(vtune_source)

* new state, enabled from the operating point
let stop_at = @vstop[dc]
tran 100p $&stop_at
wrdata reference.txt v(out)

* old state, event at event_at
alterparam reference=0
reset
let stop_at = @vstop[dc]
tran 100p $&stop_at
wrdata event.txt v(out) v(en_drive) v(code2_drive) v(code1_drive) v(code0_drive) v(vtune_source)
.endc

.end
