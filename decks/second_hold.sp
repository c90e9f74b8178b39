* the same edge held to ${hold}, for the leakage of the state it ends in
tran ${hold_step} ${hold}
${hold_measures}
${hold_echoes}
destroy all
