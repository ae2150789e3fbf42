tetlo closein: each noise source alone at the operating point of the whole circuit

.include @header@
.options sparse

@devices@

@control@
.end
