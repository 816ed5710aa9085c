PEARL stub deck for the summary tests
.end
