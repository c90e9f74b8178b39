* state ${key}: ${state}
${alters}
op
${echoes}
destroy all
