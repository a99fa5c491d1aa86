register CTRL 0x0 rw "Control" {
    field START 0 1 0 "start"
    field MODE  1 2 2 "mode"
}
register STATUS 0x3 ro "Status" {
    field DONE 0 1 0 "done"
    field CODE 4 4 9 "code"
}
