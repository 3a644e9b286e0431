One row of four active units (cbn, cbp, outp, outn) between two dummies, no dummy row above
or below: every active unit lacks its neighbours below and above. Must miss, dummies 4.

Hand count: the x pitch is 9 um (units 9 um apart in the row); no two units share a
column, so the y pitch is taken as 9 um too, and no unit stands 9 um below or above any:
each of the four active units lacks two sides, dummies 4.
