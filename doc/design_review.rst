===========================
cahoot-rail: design review
===========================

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each finding below holds a
failing case that they worked through by hand or with small linear models.
The table keeps, for each, its severity, the fix and the run that now covers
it, with the figure that run gave on the transistor schematic.

1 Findings
==========

The findings of the plan review are listed in the following table.

@TABLE1@

2 Second review
===============

A second reading of the plan gave the case below, again without simulation.

@TABLE2@
