* ${title}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option ${options}

vvdd VDD 0 ${vdd}
vvss VSS 0 0
${sources}

${instance}
${loads}
${initial}

.tran ${step} ${stop} ${start} ${max_step} ${uic}

${measures}
.end
