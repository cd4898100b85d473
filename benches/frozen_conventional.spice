* Tusra held-phase fixture, part two for the conventional flip-around MDAC: reference plates on the pins
Vplateupp refup_p vrefp 0
Vplatednp refdn_p vrefm 0
Vplateupn refup_n vrefp 0
Vplatednn refdn_n vrefm 0
