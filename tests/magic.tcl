# run a Magic script in batch in its own folder under build/tests; returns what it printed
proc magic_run {name script {settings {}}} {
    set folder [file normalize [file join build tests $name]]
    file mkdir $folder
    set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
    set script [file normalize $script]
    set saved [array get ::env]
    foreach {key value} $settings {
        set ::env($key) $value
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$magic $script < /dev/null 2>@1} output]
    cd $here
    foreach {key value} $settings {
        unset ::env($key)
    }
    array set ::env $saved
    return [list $failed $output]
}
