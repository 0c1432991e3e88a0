* typical mim models for the cmim bench test
.lib cornerCAP.lib cap_typ
