# nyaqc design review table

Each finding of the plan's review (`DR1` to `DR9`, read from the shared design review) and each
case of the second review of the plan (`R2-1` to `R2-4`, issue 4) with the test or run that covers
it and its result now. Results name the run that made them; "pending" rows say why.

## First review (DR1 to DR9)

| Finding | What it was | Test or run | Result now |
|---|---|---|---|
RESULTS_DR

## Second review (issue 4)

Cases found by reading the plan and the specification; each was checked here with the shortest
simulation that shows it.

| Case | What it was | Test or run | Result now |
|---|---|---|---|
RESULTS_R2
