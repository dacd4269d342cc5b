# KLayout runs

# Run a command with extra VAR=VALUE settings and return what it printed.
# Each run gets a fresh temporary folder, removed afterwards, because the
# kit's PCell library writes fixed-name files there and two KLayout runs
# sharing one folder delete each other's files.
proc leg::isolated {settings args} {
    set folder [exec mktemp -d -t leg-run.XXXXXX]
    try {
        return [exec env {*}$settings TMPDIR=$folder {*}$args 2>@1]
    } finally {
        file delete -force $folder
    }
}

proc leg::klayout {settings args} {
    return [leg::isolated $settings klayout -zz {*}$args]
}
