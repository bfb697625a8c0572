* gilbert_core, extracted by the project
.subckt gilbert_core a b
.ends
